* CELLS
.subckt bitcell WWL RWL0 RWL1 WBL WBLB RBL0 RBL1 VDD VSS
.include ../../build/cells/bitcell.spice
.ends
.subckt rbl_sense RBL PCH_B SAE SAEB OUTN OUTP VDD VSS
.include ../../build/cells/rbl_sense.spice
.ends
.subckt replica RWL PCH_B DONE VDD VSS
.include ../../build/cells/replica.spice
.ends
.include ../../netlist/column.sp
.include sg13g2_stdcell.spice

* SUPPLIES
* Each sense and each replica has a supply of its own, so that its energy can be read.
vdd vdd 0 {vdd}
vss vss 0 0
vsense0 vdd_sense0 0 {vdd}
vsense1 vdd_sense1 0 {vdd}
vreplica0 vdd_replica0 0 {vdd}
vreplica1 vdd_replica1 0 {vdd}

* CONTROLS
* Two 5 ns cycles read row 0 and then row 1 on both ports. Every edge is 100 ps through 1 kohm.
* SAE is also high for the first 0.5 ns, to set the latches before the first read.
venable enable_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0 6n 0 6.1n {vdd} 7.8n {vdd} 7.9n 0)
venable0 row0_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0)
venable1 row1_in 0 pwl(0 0 6n 0 6.1n {vdd} 7.8n {vdd} 7.9n 0)
vpch pch_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.9n {vdd} 3n 0 6n 0 6.1n {vdd} 7.9n {vdd} 8n 0)
vsae sae_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.3n 0 2.4n {vdd} 2.7n {vdd} 2.8n 0
+ 7.3n 0 7.4n {vdd} 7.7n {vdd} 7.8n 0)
vsaeb saeb_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.3n {vdd} 2.4n 0 2.7n 0 2.8n {vdd}
+ 7.3n {vdd} 7.4n 0 7.7n 0 7.8n {vdd})
renable enable_in enable 1k
renable0 row0_in enable_row0 1k
renable1 row1_in enable_row1 1k
rpch pch_in pch_b 1k
rsae sae_in sae 1k
rsaeb saeb_in saeb 1k

* WORDLINE DRIVERS
* Each line is cut by its port's DONE through an inverter and a NAND2, standing in for the control.
xdone0 done0_b done0 vdd vss sg13g2_inv_1
xdone1 done1_b done1 vdd vss sg13g2_inv_1
cdone0 done0 vss 3f
cdone1 done1 vss 3f
xnand_rwl0_row0 rwl0_row0_b enable_row0 done0_b vdd vss sg13g2_nand2_1
xdrvp_rwl0_row0 rwl0_row0 rwl0_row0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl0_row0 rwl0_row0 rwl0_row0_b vss vss sg13_lv_nmos w=1u l=0.13u
xnand_rwl0_row1 rwl0_row1_b enable_row1 done0_b vdd vss sg13g2_nand2_1
xdrvp_rwl0_row1 rwl0_row1 rwl0_row1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl0_row1 rwl0_row1 rwl0_row1_b vss vss sg13_lv_nmos w=1u l=0.13u
xnand_rwl1_row0 rwl1_row0_b enable_row0 done1_b vdd vss sg13g2_nand2_1
xdrvp_rwl1_row0 rwl1_row0 rwl1_row0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl1_row0 rwl1_row0 rwl1_row0_b vss vss sg13_lv_nmos w=1u l=0.13u
xnand_rwl1_row1 rwl1_row1_b enable_row1 done1_b vdd vss sg13g2_nand2_1
xdrvp_rwl1_row1 rwl1_row1 rwl1_row1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl1_row1 rwl1_row1 rwl1_row1_b vss vss sg13_lv_nmos w=1u l=0.13u
xnand_rwl_replica0 rwl_replica0_b enable done0_b vdd vss sg13g2_nand2_1
xdrvp_rwl_replica0 rwl_replica0 rwl_replica0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl_replica0 rwl_replica0 rwl_replica0_b vss vss sg13_lv_nmos w=1u l=0.13u
xnand_rwl_replica1 rwl_replica1_b enable done1_b vdd vss sg13g2_nand2_1
xdrvp_rwl_replica1 rwl_replica1 rwl_replica1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn_rwl_replica1 rwl_replica1 rwl_replica1_b vss vss sg13_lv_nmos w=1u l=0.13u

* ROW LOADS
* The other 15 cells of each row and its wire.
xrow_rwl0_row0 vss rwl0_row0 vss vss sg13_lv_nmos w=3u l=0.13u ng=15
crow_rwl0_row0 rwl0_row0 vss 12f
xrow_rwl0_row1 vss rwl0_row1 vss vss sg13_lv_nmos w=3u l=0.13u ng=15
crow_rwl0_row1 rwl0_row1 vss 12f
xrow_rwl1_row0 vss rwl1_row0 vss vss sg13_lv_nmos w=3u l=0.13u ng=15
crow_rwl1_row0 rwl1_row0 vss 12f
xrow_rwl1_row1 vss rwl1_row1 vss vss sg13_lv_nmos w=3u l=0.13u ng=15
crow_rwl1_row1 rwl1_row1 vss 12f

* COLUMN AND SENSE
* Row 0 holds q high, so it discharges RBL0, and row 1 holds q low, so it discharges RBL1.
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl0_row0 rwl0_row1 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss rwl1_row0 rwl1_row1 vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss rbl0 rbl1 vdd vdd vdd vss column
crbl0 rbl0 vss 9f
crbl1 rbl1 vss 9f
xsense0 rbl0 pch_b sae saeb rd0 unused0 vdd_sense0 vss rbl_sense
xsense1 rbl1 pch_b sae saeb unused1 rd1 vdd_sense1 vss rbl_sense
vclock clock 0 0
xflop0 flop0 clock rd0 vdd vdd vss sg13g2_dfrbpq_1
xflop1 flop1 clock rd1 vdd vdd vss sg13g2_dfrbpq_1
cwire0 rd0 vss 5f
cwire1 rd1 vss 5f
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
+ v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
+ v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0
+ v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
+ v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0
+ v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
+ v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0
+ v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
+ v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0
+ v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
+ v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0
+ v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
+ v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0
+ v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
+ v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0
+ v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

* REPLICAS
xreplica0 rwl_replica0 pch_b done0 vdd_replica0 vss replica
xreplica1 rwl_replica1 pch_b done1 vdd_replica1 vss replica

.csparam supply={vdd}

.control
set num_threads=1
save v(rwl0_row0) v(rwl1_row1) v(rwl_replica0) v(rwl_replica1) v(rbl0) v(rbl1) v(done0) v(done1)
+ v(xsense0.sense) v(xsense1.sense) v(rd0) v(rd1) v(sae) v(pch_b) v(xreplica0.rbl)
+ i(vsense0) i(vsense1) i(vreplica0) i(vreplica1)
tran 5p 10.8n
let half = supply / 2
let restored = 0.95 * supply

* TIMING
meas tran rwl0_up when v(rwl0_row0)=$&half rise=1
meas tran sense0_up when v(xsense0.sense)=$&half rise=1
meas tran rwl1_up when v(rwl1_row1)=$&half rise=1
meas tran sense1_up when v(xsense1.sense)=$&half rise=1
meas tran replica0_up when v(rwl_replica0)=$&half rise=1
meas tran done0_up when v(done0)=$&half rise=1
meas tran sae_up when v(sae)=$&half rise=1
meas tran rd0_up when v(rd0)=$&half rise=1
meas tran rwl0_down when v(rwl0_row0)=$&half fall=1
meas tran bitline_floor min v(rbl0) from=1n to=3n
meas tran replica_floor min v(xreplica0.rbl) from=1n to=3n
meas tran pch_down when v(pch_b)=$&half fall=1
meas tran rbl0_back when v(rbl0)=$&restored rise=1
meas tran done0_down when v(done0)=$&half fall=1
let discharge0_ns = (sense0_up - rwl0_up) * 1e9
let discharge1_ns = (sense1_up - rwl1_up) * 1e9
let replica_ns = (done0_up - replica0_up) * 1e9
let done_to_rwl_ns = (rwl0_down - done0_up) * 1e9
let sae_to_rd_ns = (rd0_up - sae_up) * 1e9
let restore_ns = (rbl0_back - pch_down) * 1e9
let done_reset_ns = (done0_down - pch_down) * 1e9
print discharge0_ns discharge1_ns replica_ns done_to_rwl_ns sae_to_rd_ns restore_ns done_reset_ns
print bitline_floor replica_floor

* READ DATA
* Port 0 returns q through OUTN and port 1 through OUTP, so both read 1 from row 0 and 0 from row 1.
meas tran rd0_row0 find v(rd0) at=4.9n
meas tran rd1_row0 find v(rd1) at=4.9n
meas tran rd0_row1 find v(rd0) at=9.9n
meas tran rd1_row1 find v(rd1) at=9.9n

* REPLICA LOAD
* Between 0.85 and 0.7 VDD both bitlines see the same stack current, so the ratio of their
* fall times is the load that each replica stack carries, in real bitlines.
let trip_level = 0.6 * supply
let high_level = 0.85 * supply
let low_level = 0.7 * supply
meas tran real_trip when v(rbl0)=$&trip_level fall=1
meas tran replica_trip when v(xreplica0.rbl)=$&trip_level fall=1
meas tran real_high when v(rbl0)=$&high_level fall=1
meas tran real_low when v(rbl0)=$&low_level fall=1
meas tran replica_high when v(xreplica0.rbl)=$&high_level fall=1
meas tran replica_low_level when v(xreplica0.rbl)=$&low_level fall=1
let trip_ratio = (replica_trip - replica0_up) / (real_trip - rwl0_up)
let load_ratio = (replica_low_level - replica_high) / (real_low - real_high)
print trip_ratio load_ratio

* ENERGY
* A window runs from 0.8 ns into one cycle to 0.8 ns into the next, so it holds one read and
* its precharge. Port 0 discharges in the first cycle and port 1 in the second.
meas tran charge0_first integ i(vsense0) from=0.8n to=5.8n
meas tran charge0_second integ i(vsense0) from=5.8n to=10.8n
meas tran charge1_first integ i(vsense1) from=0.8n to=5.8n
meas tran charge1_second integ i(vsense1) from=5.8n to=10.8n
meas tran charge_replica integ i(vreplica0) from=0.8n to=5.8n
let read_one_fj = -charge0_first * supply * 1e15
let read_zero_fj = -charge0_second * supply * 1e15
let read_mean_fj = -(charge0_first + charge0_second + charge1_first + charge1_second) * supply * 1e15 / 4
let replica_fj = -charge_replica * supply * 1e15
print read_one_fj read_zero_fj read_mean_fj replica_fj
.endc
