read bitline droop with precharge off
.include $ROOT/netlist/column.sp

* SUPPLY
vsupply supply 0 {vdd}
vss vss 0 0

* CONTROLS
* The selected wordline rises after the precharge is released, as in a read, so its coupling
* through the access device is part of the droop.
vpch pch_in 0 pwl(0 0 1n 0 1.1n {vdd})
rpch pch_in pch_b 1k
vrwl rwl_in 0 pwl(0 0 1.2n 0 1.3n {vdd})
rrwl0 rwl_in rwl_port0 1k
rrwl1 rwl_in rwl_port1 1k
crwl0 rwl_port0 vss 12f
crwl1 rwl_port1 vss 12f
vsae sae_in 0 {vdd}
rsae sae_in sae 1k
vsaeb saeb_in 0 0
rsaeb saeb_in saeb 1k

* PORT 0 COLUMN
* The selected cell holds q low, so its stack is off, and the other 15 hold q high.
xport0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl_port0 vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss rbl0_port0 rbl1_port0 supply supply supply vss column
xsense00 rbl0_port0 pch_b sae saeb out00 unused00 supply vss rbl_sense
xsense01 rbl1_port0 pch_b sae saeb unused01 out01 supply vss rbl_sense

* PORT 1 COLUMN
* The selected cell holds qb low and the other 15 hold qb high.
xport1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss rwl_port1 vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss rbl0_port1 rbl1_port1 supply supply supply vss column
xsense10 rbl0_port1 pch_b sae saeb out10 unused10 supply vss rbl_sense
xsense11 rbl1_port1 pch_b sae saeb unused11 out11 supply vss rbl_sense

* FLIP-FLOP LOADS
vclk clk 0 0
xflop00 q00 clk out00 supply supply vss sg13g2_dfrbpq_1
xflop01 q01 clk out01 supply supply vss sg13g2_dfrbpq_1
xflop10 q10 clk out10 supply supply vss sg13g2_dfrbpq_1
xflop11 q11 clk out11 supply supply vss sg13g2_dfrbpq_1
cout00 out00 vss 5f
cout01 out01 vss 5f
cout10 out10 vss 5f
cout11 out11 vss 5f

* DROOP PATTERN
.ic v(xport0.xcell0.q)=0 v(xport0.xcell0.qb)={vdd}
+ v(xport0.xcell1.q)={vdd} v(xport0.xcell1.qb)=0
+ v(xport0.xcell2.q)={vdd} v(xport0.xcell2.qb)=0
+ v(xport0.xcell3.q)={vdd} v(xport0.xcell3.qb)=0
+ v(xport0.xcell4.q)={vdd} v(xport0.xcell4.qb)=0
+ v(xport0.xcell5.q)={vdd} v(xport0.xcell5.qb)=0
+ v(xport0.xcell6.q)={vdd} v(xport0.xcell6.qb)=0
+ v(xport0.xcell7.q)={vdd} v(xport0.xcell7.qb)=0
+ v(xport0.xcell8.q)={vdd} v(xport0.xcell8.qb)=0
+ v(xport0.xcell9.q)={vdd} v(xport0.xcell9.qb)=0
+ v(xport0.xcell10.q)={vdd} v(xport0.xcell10.qb)=0
+ v(xport0.xcell11.q)={vdd} v(xport0.xcell11.qb)=0
+ v(xport0.xcell12.q)={vdd} v(xport0.xcell12.qb)=0
+ v(xport0.xcell13.q)={vdd} v(xport0.xcell13.qb)=0
+ v(xport0.xcell14.q)={vdd} v(xport0.xcell14.qb)=0
+ v(xport0.xcell15.q)={vdd} v(xport0.xcell15.qb)=0
.ic v(xport1.xcell0.q)={vdd} v(xport1.xcell0.qb)=0
+ v(xport1.xcell1.q)=0 v(xport1.xcell1.qb)={vdd}
+ v(xport1.xcell2.q)=0 v(xport1.xcell2.qb)={vdd}
+ v(xport1.xcell3.q)=0 v(xport1.xcell3.qb)={vdd}
+ v(xport1.xcell4.q)=0 v(xport1.xcell4.qb)={vdd}
+ v(xport1.xcell5.q)=0 v(xport1.xcell5.qb)={vdd}
+ v(xport1.xcell6.q)=0 v(xport1.xcell6.qb)={vdd}
+ v(xport1.xcell7.q)=0 v(xport1.xcell7.qb)={vdd}
+ v(xport1.xcell8.q)=0 v(xport1.xcell8.qb)={vdd}
+ v(xport1.xcell9.q)=0 v(xport1.xcell9.qb)={vdd}
+ v(xport1.xcell10.q)=0 v(xport1.xcell10.qb)={vdd}
+ v(xport1.xcell11.q)=0 v(xport1.xcell11.qb)={vdd}
+ v(xport1.xcell12.q)=0 v(xport1.xcell12.qb)={vdd}
+ v(xport1.xcell13.q)=0 v(xport1.xcell13.qb)={vdd}
+ v(xport1.xcell14.q)=0 v(xport1.xcell14.qb)={vdd}
+ v(xport1.xcell15.q)=0 v(xport1.xcell15.qb)={vdd}

.control
set num_threads=1
save v(rbl0_port0) v(rbl1_port1) v(supply)
tran 10p 11.1n

* DROOP
* Taken from the supply or from the highest level after release, whichever is higher, to the
* lowest. The upward kick from PCH_B and RWL then adds to the figure instead of hiding the fall,
* and a bitline that never reaches the supply counts in full.
meas tran supply_volts find v(supply) at=1.1n
meas tran high0 max v(rbl0_port0) from=1.1n to=11.1n
meas tran low0 min v(rbl0_port0) from=1.1n to=11.1n
meas tran high1 max v(rbl1_port1) from=1.1n to=11.1n
meas tran low1 min v(rbl1_port1) from=1.1n to=11.1n
compose tops0 values high0 supply_volts
compose tops1 values high1 supply_volts
let droop_mv = (vecmax(tops0) - low0) * 1000
print droop_mv
let droop_mv = (vecmax(tops1) - low1) * 1000
print droop_mv
.endc
.end
