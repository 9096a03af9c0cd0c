Row decoder block bench

* CORNER
* Another corner takes its own section, supply and temperature here.
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* CELLS
.subckt predecoder A0 A1 EN P0 P1 P2 P3 VDD VSS
.include ../../build/cells/predecoder.spice
.ends
.subckt wordline_driver PA PB EN WL VDD VSS
.include ../../build/cells/wordline_driver.spice
.ends
.subckt inv_4 A Y VDD VSS
.include ../../build/cells/inv_4.spice
.ends
.include ../../netlist/row_decoder.sp

* SUPPLIES
* The decoders alone draw from vdd_dut, so its charge over a cycle is their energy.
vdut vdd_dut 0 {vdd}
vdrive vdd_drive 0 {vdd}

* ADDRESSES
* A new address 0.5 ns into every 5 ns cycle, as the input register gives it.
vwa0 wa0_s 0 pwl(0 0 5.50n 0 5.60n {vdd} 10.50n {vdd} 10.60n 0)
rwa0 wa0_s wa0 1k
vwa1 wa1_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0)
rwa1 wa1_s wa1 1k
vwa2 wa2_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0 15.50n 0 15.60n {vdd})
rwa2 wa2_s wa2 1k
vwa3 wa3_s 0 pwl(0 0 5.50n 0 5.60n {vdd} 10.50n {vdd} 10.60n 0 15.50n 0 15.60n {vdd})
rwa3 wa3_s wa3 1k
vra0_0 ra0_0_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0 10.50n 0 10.60n {vdd})
rra0_0 ra0_0_s ra0_0 1k
vra0_1 ra0_1_s 0 pwl(0 0 5.50n 0 5.60n {vdd})
rra0_1 ra0_1_s ra0_1 1k
vra0_2 ra0_2_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0 15.50n 0 15.60n {vdd})
rra0_2 ra0_2_s ra0_2 1k
vra0_3 ra0_3_s 0 pwl(0 0 5.50n 0 5.60n {vdd} 10.50n {vdd} 10.60n 0 15.50n 0 15.60n {vdd})
rra0_3 ra0_3_s ra0_3 1k
vra1_0 ra1_0_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0 15.50n 0 15.60n {vdd})
rra1_0 ra1_0_s ra1_0 1k
vra1_1 ra1_1_s 0 pwl(0 0 5.50n 0 5.60n {vdd} 10.50n {vdd} 10.60n 0 15.50n 0 15.60n {vdd})
rra1_1 ra1_1_s ra1_1 1k
vra1_2 ra1_2_s 0 pwl(0 0 0.50n 0 0.60n {vdd} 5.50n {vdd} 5.60n 0 10.50n 0 10.60n {vdd})
rra1_2 ra1_2_s ra1_2 1k
vra1_3 ra1_3_s 0 pwl(0 0 5.50n 0 5.60n {vdd})
rra1_3 ra1_3_s ra1_3 1k

* ENABLES
* Each enable comes from an inv_4, as in the control, so its edge is near 50 ps.
vwwlen wwlen_s 0 pwl(0 {vdd} 2.70n {vdd} 2.80n 0 3.25n 0 3.35n {vdd} 7.70n {vdd} 7.80n 0 8.25n 0 8.35n {vdd} 12.70n {vdd} 12.80n 0 13.25n 0 13.35n {vdd} 17.70n {vdd} 17.80n 0 18.25n 0 18.35n {vdd})
rwwlen wwlen_s wwlen_n 1k
xwwlen wwlen_n wwlen vdd_drive 0 inv_4
vrwlen0 rwlen0_s 0 pwl(0 {vdd} 0.90n {vdd} 1.00n 0 2.40n 0 2.50n {vdd} 5.90n {vdd} 6.00n 0 7.40n 0 7.50n {vdd} 10.90n {vdd} 11.00n 0 12.40n 0 12.50n {vdd} 15.90n {vdd} 16.00n 0 17.40n 0 17.50n {vdd})
rrwlen0 rwlen0_s rwlen0_n 1k
xrwlen0 rwlen0_n rwlen0 vdd_drive 0 inv_4
vrwlen1 rwlen1_s 0 pwl(0 {vdd} 0.90n {vdd} 1.00n 0 2.40n 0 2.50n {vdd} 5.90n {vdd} 6.00n 0 7.40n 0 7.50n {vdd} 10.90n {vdd} 11.00n 0 12.40n 0 12.50n {vdd} 15.90n {vdd} 16.00n 0 17.40n 0 17.50n {vdd})
rrwlen1 rwlen1_s rwlen1_n 1k
xrwlen1 rwlen1_n rwlen1 vdd_drive 0 inv_4

* DECODERS
xwrite wa0 wa1 wa2 wa3 wwlen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd_dut 0 row_decoder
xread0 ra0_0 ra0_1 ra0_2 ra0_3 rwlen0 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7
+ rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 vdd_dut 0 row_decoder
xread1 ra1_0 ra1_1 ra1_2 ra1_3 rwlen1 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7
+ rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 vdd_dut 0 row_decoder

* CELL LOADS
* Gates of the access devices on each line, 16 read or 32 write, held in inversion.
xgw0 0 wwl0 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_0 0 rwl0_0 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_0 0 rwl1_0 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw1 0 wwl1 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_1 0 rwl0_1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_1 0 rwl1_1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw2 0 wwl2 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_2 0 rwl0_2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_2 0 rwl1_2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw3 0 wwl3 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_3 0 rwl0_3 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_3 0 rwl1_3 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw4 0 wwl4 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_4 0 rwl0_4 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_4 0 rwl1_4 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw5 0 wwl5 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_5 0 rwl0_5 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_5 0 rwl1_5 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw6 0 wwl6 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_6 0 rwl0_6 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_6 0 rwl1_6 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw7 0 wwl7 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_7 0 rwl0_7 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_7 0 rwl1_7 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw8 0 wwl8 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_8 0 rwl0_8 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_8 0 rwl1_8 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw9 0 wwl9 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_9 0 rwl0_9 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_9 0 rwl1_9 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw10 0 wwl10 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_10 0 rwl0_10 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_10 0 rwl1_10 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw11 0 wwl11 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_11 0 rwl0_11 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_11 0 rwl1_11 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw12 0 wwl12 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_12 0 rwl0_12 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_12 0 rwl1_12 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw13 0 wwl13 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_13 0 rwl0_13 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_13 0 rwl1_13 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw14 0 wwl14 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_14 0 rwl0_14 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_14 0 rwl1_14 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgw15 0 wwl15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=4
xgr0_15 0 rwl0_15 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2
xgr1_15 0 rwl1_15 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=2

* WORDLINE WIRES
* Rows mirror in pairs, so the lines lie in the order RWL0 WWL RWL1 RWL1 WWL RWL0. Of the
* 12 fF of each line, 3 fF is taken as coupling to each neighbour.
cg_rwl0_0 rwl0_0 0 9f
cg_wwl0 wwl0 0 6f
cg_rwl1_0 rwl1_0 0 6f
cg_rwl1_1 rwl1_1 0 6f
cg_wwl1 wwl1 0 6f
cg_rwl0_1 rwl0_1 0 6f
cg_rwl0_2 rwl0_2 0 6f
cg_wwl2 wwl2 0 6f
cg_rwl1_2 rwl1_2 0 6f
cg_rwl1_3 rwl1_3 0 6f
cg_wwl3 wwl3 0 6f
cg_rwl0_3 rwl0_3 0 6f
cg_rwl0_4 rwl0_4 0 6f
cg_wwl4 wwl4 0 6f
cg_rwl1_4 rwl1_4 0 6f
cg_rwl1_5 rwl1_5 0 6f
cg_wwl5 wwl5 0 6f
cg_rwl0_5 rwl0_5 0 6f
cg_rwl0_6 rwl0_6 0 6f
cg_wwl6 wwl6 0 6f
cg_rwl1_6 rwl1_6 0 6f
cg_rwl1_7 rwl1_7 0 6f
cg_wwl7 wwl7 0 6f
cg_rwl0_7 rwl0_7 0 6f
cg_rwl0_8 rwl0_8 0 6f
cg_wwl8 wwl8 0 6f
cg_rwl1_8 rwl1_8 0 6f
cg_rwl1_9 rwl1_9 0 6f
cg_wwl9 wwl9 0 6f
cg_rwl0_9 rwl0_9 0 6f
cg_rwl0_10 rwl0_10 0 6f
cg_wwl10 wwl10 0 6f
cg_rwl1_10 rwl1_10 0 6f
cg_rwl1_11 rwl1_11 0 6f
cg_wwl11 wwl11 0 6f
cg_rwl0_11 rwl0_11 0 6f
cg_rwl0_12 rwl0_12 0 6f
cg_wwl12 wwl12 0 6f
cg_rwl1_12 rwl1_12 0 6f
cg_rwl1_13 rwl1_13 0 6f
cg_wwl13 wwl13 0 6f
cg_rwl0_13 rwl0_13 0 6f
cg_rwl0_14 rwl0_14 0 6f
cg_wwl14 wwl14 0 6f
cg_rwl1_14 rwl1_14 0 6f
cg_rwl1_15 rwl1_15 0 6f
cg_wwl15 wwl15 0 6f
cg_rwl0_15 rwl0_15 0 9f
cc_rwl0_0_wwl0 rwl0_0 wwl0 3f
cc_wwl0_rwl1_0 wwl0 rwl1_0 3f
cc_rwl1_0_rwl1_1 rwl1_0 rwl1_1 3f
cc_rwl1_1_wwl1 rwl1_1 wwl1 3f
cc_wwl1_rwl0_1 wwl1 rwl0_1 3f
cc_rwl0_1_rwl0_2 rwl0_1 rwl0_2 3f
cc_rwl0_2_wwl2 rwl0_2 wwl2 3f
cc_wwl2_rwl1_2 wwl2 rwl1_2 3f
cc_rwl1_2_rwl1_3 rwl1_2 rwl1_3 3f
cc_rwl1_3_wwl3 rwl1_3 wwl3 3f
cc_wwl3_rwl0_3 wwl3 rwl0_3 3f
cc_rwl0_3_rwl0_4 rwl0_3 rwl0_4 3f
cc_rwl0_4_wwl4 rwl0_4 wwl4 3f
cc_wwl4_rwl1_4 wwl4 rwl1_4 3f
cc_rwl1_4_rwl1_5 rwl1_4 rwl1_5 3f
cc_rwl1_5_wwl5 rwl1_5 wwl5 3f
cc_wwl5_rwl0_5 wwl5 rwl0_5 3f
cc_rwl0_5_rwl0_6 rwl0_5 rwl0_6 3f
cc_rwl0_6_wwl6 rwl0_6 wwl6 3f
cc_wwl6_rwl1_6 wwl6 rwl1_6 3f
cc_rwl1_6_rwl1_7 rwl1_6 rwl1_7 3f
cc_rwl1_7_wwl7 rwl1_7 wwl7 3f
cc_wwl7_rwl0_7 wwl7 rwl0_7 3f
cc_rwl0_7_rwl0_8 rwl0_7 rwl0_8 3f
cc_rwl0_8_wwl8 rwl0_8 wwl8 3f
cc_wwl8_rwl1_8 wwl8 rwl1_8 3f
cc_rwl1_8_rwl1_9 rwl1_8 rwl1_9 3f
cc_rwl1_9_wwl9 rwl1_9 wwl9 3f
cc_wwl9_rwl0_9 wwl9 rwl0_9 3f
cc_rwl0_9_rwl0_10 rwl0_9 rwl0_10 3f
cc_rwl0_10_wwl10 rwl0_10 wwl10 3f
cc_wwl10_rwl1_10 wwl10 rwl1_10 3f
cc_rwl1_10_rwl1_11 rwl1_10 rwl1_11 3f
cc_rwl1_11_wwl11 rwl1_11 wwl11 3f
cc_wwl11_rwl0_11 wwl11 rwl0_11 3f
cc_rwl0_11_rwl0_12 rwl0_11 rwl0_12 3f
cc_rwl0_12_wwl12 rwl0_12 wwl12 3f
cc_wwl12_rwl1_12 wwl12 rwl1_12 3f
cc_rwl1_12_rwl1_13 rwl1_12 rwl1_13 3f
cc_rwl1_13_wwl13 rwl1_13 wwl13 3f
cc_wwl13_rwl0_13 wwl13 rwl0_13 3f
cc_rwl0_13_rwl0_14 rwl0_13 rwl0_14 3f
cc_rwl0_14_wwl14 rwl0_14 wwl14 3f
cc_wwl14_rwl1_14 wwl14 rwl1_14 3f
cc_rwl1_14_rwl1_15 rwl1_14 rwl1_15 3f
cc_rwl1_15_wwl15 rwl1_15 wwl15 3f
cc_wwl15_rwl0_15 wwl15 rwl0_15 3f

.control
set num_threads=1
save vdut#branch wwlen rwlen0 rwlen1 rwl0_0 wwl0 rwl1_0 rwl1_1 wwl1 rwl0_1 rwl0_2 wwl2 rwl1_2 rwl1_3 wwl3 rwl0_3 rwl0_4 wwl4 rwl1_4 rwl1_5 wwl5 rwl0_5 rwl0_6 wwl6 rwl1_6 rwl1_7 wwl7 rwl0_7 rwl0_8 wwl8 rwl1_8 rwl1_9 wwl9 rwl0_9 rwl0_10 wwl10 rwl1_10 rwl1_11 wwl11 rwl0_11 rwl0_12 wwl12 rwl1_12 rwl1_13 wwl13 rwl0_13 rwl0_14 wwl14 rwl1_14 rwl1_15 wwl15 rwl0_15
tran 20p 20n
let low = vdd * 0.1
let mid = vdd * 0.5
let high = vdd * 0.9

* FAR-END RISE AND DELAY
meas tran r_wwl6_c0 trig v(wwl6) val=$&low rise=1 td=0n targ v(wwl6) val=$&high rise=1 td=0n
meas tran d_wwl6_c0 trig v(wwlen) val=$&mid rise=1 td=0n targ v(wwl6) val=$&mid rise=1 td=0n
meas tran f_wwl6_c0 trig v(wwlen) val=$&mid fall=1 td=0n targ v(wwl6) val=$&mid fall=1 td=0n
meas tran r_rwl0_5_c0 trig v(rwl0_5) val=$&low rise=1 td=0n targ v(rwl0_5) val=$&high rise=1 td=0n
meas tran d_rwl0_5_c0 trig v(rwlen0) val=$&mid rise=1 td=0n targ v(rwl0_5) val=$&mid rise=1 td=0n
meas tran f_rwl0_5_c0 trig v(rwlen0) val=$&mid fall=1 td=0n targ v(rwl0_5) val=$&mid fall=1 td=0n
meas tran r_rwl1_5_c0 trig v(rwl1_5) val=$&low rise=1 td=0n targ v(rwl1_5) val=$&high rise=1 td=0n
meas tran d_rwl1_5_c0 trig v(rwlen1) val=$&mid rise=1 td=0n targ v(rwl1_5) val=$&mid rise=1 td=0n
meas tran f_rwl1_5_c0 trig v(rwlen1) val=$&mid fall=1 td=0n targ v(rwl1_5) val=$&mid fall=1 td=0n
meas tran r_wwl9_c1 trig v(wwl9) val=$&low rise=1 td=5n targ v(wwl9) val=$&high rise=1 td=5n
meas tran d_wwl9_c1 trig v(wwlen) val=$&mid rise=1 td=5n targ v(wwl9) val=$&mid rise=1 td=5n
meas tran f_wwl9_c1 trig v(wwlen) val=$&mid fall=1 td=5n targ v(wwl9) val=$&mid fall=1 td=5n
meas tran r_rwl0_10_c1 trig v(rwl0_10) val=$&low rise=1 td=5n targ v(rwl0_10) val=$&high rise=1 td=5n
meas tran d_rwl0_10_c1 trig v(rwlen0) val=$&mid rise=1 td=5n targ v(rwl0_10) val=$&mid rise=1 td=5n
meas tran f_rwl0_10_c1 trig v(rwlen0) val=$&mid fall=1 td=5n targ v(rwl0_10) val=$&mid fall=1 td=5n
meas tran r_rwl1_10_c1 trig v(rwl1_10) val=$&low rise=1 td=5n targ v(rwl1_10) val=$&high rise=1 td=5n
meas tran d_rwl1_10_c1 trig v(rwlen1) val=$&mid rise=1 td=5n targ v(rwl1_10) val=$&mid rise=1 td=5n
meas tran f_rwl1_10_c1 trig v(rwlen1) val=$&mid fall=1 td=5n targ v(rwl1_10) val=$&mid fall=1 td=5n
meas tran r_wwl0_c2 trig v(wwl0) val=$&low rise=1 td=10n targ v(wwl0) val=$&high rise=1 td=10n
meas tran d_wwl0_c2 trig v(wwlen) val=$&mid rise=1 td=10n targ v(wwl0) val=$&mid rise=1 td=10n
meas tran f_wwl0_c2 trig v(wwlen) val=$&mid fall=1 td=10n targ v(wwl0) val=$&mid fall=1 td=10n
meas tran r_rwl0_3_c2 trig v(rwl0_3) val=$&low rise=1 td=10n targ v(rwl0_3) val=$&high rise=1 td=10n
meas tran d_rwl0_3_c2 trig v(rwlen0) val=$&mid rise=1 td=10n targ v(rwl0_3) val=$&mid rise=1 td=10n
meas tran f_rwl0_3_c2 trig v(rwlen0) val=$&mid fall=1 td=10n targ v(rwl0_3) val=$&mid fall=1 td=10n
meas tran r_rwl1_12_c2 trig v(rwl1_12) val=$&low rise=1 td=10n targ v(rwl1_12) val=$&high rise=1 td=10n
meas tran d_rwl1_12_c2 trig v(rwlen1) val=$&mid rise=1 td=10n targ v(rwl1_12) val=$&mid rise=1 td=10n
meas tran f_rwl1_12_c2 trig v(rwlen1) val=$&mid fall=1 td=10n targ v(rwl1_12) val=$&mid fall=1 td=10n
meas tran r_wwl12_c3 trig v(wwl12) val=$&low rise=1 td=15n targ v(wwl12) val=$&high rise=1 td=15n
meas tran d_wwl12_c3 trig v(wwlen) val=$&mid rise=1 td=15n targ v(wwl12) val=$&mid rise=1 td=15n
meas tran f_wwl12_c3 trig v(wwlen) val=$&mid fall=1 td=15n targ v(wwl12) val=$&mid fall=1 td=15n
meas tran r_rwl0_15_c3 trig v(rwl0_15) val=$&low rise=1 td=15n targ v(rwl0_15) val=$&high rise=1 td=15n
meas tran d_rwl0_15_c3 trig v(rwlen0) val=$&mid rise=1 td=15n targ v(rwl0_15) val=$&mid rise=1 td=15n
meas tran f_rwl0_15_c3 trig v(rwlen0) val=$&mid fall=1 td=15n targ v(rwl0_15) val=$&mid fall=1 td=15n
meas tran r_rwl1_15_c3 trig v(rwl1_15) val=$&low rise=1 td=15n targ v(rwl1_15) val=$&high rise=1 td=15n
meas tran d_rwl1_15_c3 trig v(rwlen1) val=$&mid rise=1 td=15n targ v(rwl1_15) val=$&mid rise=1 td=15n
meas tran f_rwl1_15_c3 trig v(rwlen1) val=$&mid fall=1 td=15n targ v(rwl1_15) val=$&mid fall=1 td=15n
let rise = vector(12)
let rise[0] = r_wwl6_c0
let rise[1] = r_rwl0_5_c0
let rise[2] = r_rwl1_5_c0
let rise[3] = r_wwl9_c1
let rise[4] = r_rwl0_10_c1
let rise[5] = r_rwl1_10_c1
let rise[6] = r_wwl0_c2
let rise[7] = r_rwl0_3_c2
let rise[8] = r_rwl1_12_c2
let rise[9] = r_wwl12_c3
let rise[10] = r_rwl0_15_c3
let rise[11] = r_rwl1_15_c3
let delay = vector(12)
let delay[0] = d_wwl6_c0
let delay[1] = d_rwl0_5_c0
let delay[2] = d_rwl1_5_c0
let delay[3] = d_wwl9_c1
let delay[4] = d_rwl0_10_c1
let delay[5] = d_rwl1_10_c1
let delay[6] = d_wwl0_c2
let delay[7] = d_rwl0_3_c2
let delay[8] = d_rwl1_12_c2
let delay[9] = d_wwl12_c3
let delay[10] = d_rwl0_15_c3
let delay[11] = d_rwl1_15_c3
let fall = vector(12)
let fall[0] = f_wwl6_c0
let fall[1] = f_rwl0_5_c0
let fall[2] = f_rwl1_5_c0
let fall[3] = f_wwl9_c1
let fall[4] = f_rwl0_10_c1
let fall[5] = f_rwl1_10_c1
let fall[6] = f_wwl0_c2
let fall[7] = f_rwl0_3_c2
let fall[8] = f_rwl1_12_c2
let fall[9] = f_wwl12_c3
let fall[10] = f_rwl0_15_c3
let fall[11] = f_rwl1_15_c3
let rise_ns = vecmax(rise) * 1e9
let delay_ns = vecmax(delay) * 1e9
let fall_ns = vecmax(fall) * 1e9

* UNSELECTED LINES
let peak = 0
foreach line rwl0_0 rwl1_0 rwl1_1 wwl1 rwl0_1 rwl0_2 wwl2 rwl1_2 rwl1_3 wwl3 rwl0_4 wwl4 rwl1_4 wwl5 rwl0_6 rwl1_6 rwl1_7 wwl7 rwl0_7 rwl0_8 wwl8 rwl1_8 rwl1_9 rwl0_9 wwl10 rwl1_11 wwl11 rwl0_11 rwl0_12 rwl1_13 wwl13 rwl0_13 rwl0_14 wwl14 rwl1_14 wwl15
  meas tran top max v($line)
  if top > peak
    let peak = top
  end
end
let unselected_pct = peak / vdd * 100

* ENERGY
* Cycle 1 flips every address bit and fires all three decoders.
meas tran charge integ i(vdut) from=5n to=10n
let energy_pj = -charge * vdd * 1e12

print rise_ns delay_ns fall_ns unselected_pct energy_pj
.endc
.end
