Write driver block bench

* CORNER
* Another corner takes its own section, supply and temperature here.
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* CELLS
.subckt write_driver D WDEN WBL WBLB VDD VSS
.include ../../build/cells/write_driver.spice
.ends
.subckt wordline_driver PA PB EN WL VDD VSS
.include ../../build/cells/wordline_driver.spice
.ends
.subckt bitcell WWL RWL0 RWL1 WBL WBLB RBL0 RBL1 VDD VSS
.include ../../build/cells/bitcell.spice
.ends
.subckt inv_4 A Y VDD VSS
.include ../../build/cells/inv_4.spice
.ends
.include ../../netlist/column.sp

* SUPPLIES
* The driver under test draws from vdd_dut and the WDEN buffer from vdd_wden, so each
* charge over a cycle gives an energy.
vdut vdd_dut 0 {vdd}
vwden vdd_wden 0 {vdd}
vrest vdd_rest 0 {vdd}

* DATA
* Cycle 0 writes 1 and cycle 1 writes 0. In cycle 2, D turns to 1 only after WDEN has
* risen, so the driver has to turn both lines round while it drives them.
vd d_s 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.5n {vdd} 5.6n 0 10.9n 0 11n {vdd})
rd d_s d 1k

* WRITE ENABLE
* WDEN rises 0.6 ns into the cycle and falls at 3.75 ns, from an inv_4 loaded by all 16
* drivers of the macro and 56 um of line.
vwdn wden_s 0 pwl(0 {vdd} 0.60n {vdd} 0.70n 0 3.75n 0 3.85n {vdd} 5.60n {vdd} 5.70n 0 8.75n 0 8.85n {vdd} 10.60n {vdd} 10.70n 0 13.75n 0 13.85n {vdd})
rwdn wden_s wden_n 1k
xwden wden_n wden vdd_wden 0 inv_4
cwden wden 0 11f

* WRITE WORDLINE
vwwl pb_s 0 pwl(0 0 2.70n 0 2.75n {vdd} 3.25n {vdd} 3.30n 0 7.70n 0 7.75n {vdd} 8.25n {vdd} 8.30n 0 12.70n 0 12.75n {vdd} 13.25n {vdd} 13.30n 0)
rwwl pb_s pb 1k
xwwl vdd_rest vdd_rest pb wwl5 vdd_rest 0 wordline_driver
xwwlload 0 wwl5 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=4
cwwl wwl5 0 12f

* DRIVER UNDER TEST AND ITS COLUMN
xdut d wden wbl wblb vdd_dut 0 write_driver
xcolumn 0 0 0 0 0 wwl5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 wbl wblb vdd_rest 0 column
cwbl wbl 0 9f
cwblb wblb 0 9f
crbl0 rbl0 0 9f
crbl1 rbl1 0 9f
* Read bitlines stay precharged.
xrpch0 rbl0 0 vdd_rest vdd_rest sg13_lv_pmos w=0.5u l=0.13u
xrpch1 rbl1 0 vdd_rest vdd_rest sg13_lv_pmos w=0.5u l=0.13u

* OTHER DRIVERS ON WDEN
* Their bitlines carry the 16 access drains as one device beside the wire.
xother1 d wden obl1 oblb1 vdd_rest 0 write_driver
xobl1 obl1 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb1 oblb1 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl1 obl1 0 9f
coblb1 oblb1 0 9f
xother2 d wden obl2 oblb2 vdd_rest 0 write_driver
xobl2 obl2 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb2 oblb2 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl2 obl2 0 9f
coblb2 oblb2 0 9f
xother3 d wden obl3 oblb3 vdd_rest 0 write_driver
xobl3 obl3 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb3 oblb3 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl3 obl3 0 9f
coblb3 oblb3 0 9f
xother4 d wden obl4 oblb4 vdd_rest 0 write_driver
xobl4 obl4 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb4 oblb4 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl4 obl4 0 9f
coblb4 oblb4 0 9f
xother5 d wden obl5 oblb5 vdd_rest 0 write_driver
xobl5 obl5 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb5 oblb5 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl5 obl5 0 9f
coblb5 oblb5 0 9f
xother6 d wden obl6 oblb6 vdd_rest 0 write_driver
xobl6 obl6 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb6 oblb6 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl6 obl6 0 9f
coblb6 oblb6 0 9f
xother7 d wden obl7 oblb7 vdd_rest 0 write_driver
xobl7 obl7 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb7 oblb7 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl7 obl7 0 9f
coblb7 oblb7 0 9f
xother8 d wden obl8 oblb8 vdd_rest 0 write_driver
xobl8 obl8 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb8 oblb8 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl8 obl8 0 9f
coblb8 oblb8 0 9f
xother9 d wden obl9 oblb9 vdd_rest 0 write_driver
xobl9 obl9 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb9 oblb9 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl9 obl9 0 9f
coblb9 oblb9 0 9f
xother10 d wden obl10 oblb10 vdd_rest 0 write_driver
xobl10 obl10 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb10 oblb10 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl10 obl10 0 9f
coblb10 oblb10 0 9f
xother11 d wden obl11 oblb11 vdd_rest 0 write_driver
xobl11 obl11 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb11 oblb11 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl11 obl11 0 9f
coblb11 oblb11 0 9f
xother12 d wden obl12 oblb12 vdd_rest 0 write_driver
xobl12 obl12 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb12 oblb12 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl12 obl12 0 9f
coblb12 oblb12 0 9f
xother13 d wden obl13 oblb13 vdd_rest 0 write_driver
xobl13 obl13 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb13 oblb13 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl13 obl13 0 9f
coblb13 oblb13 0 9f
xother14 d wden obl14 oblb14 vdd_rest 0 write_driver
xobl14 obl14 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb14 oblb14 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl14 obl14 0 9f
coblb14 oblb14 0 9f
xother15 d wden obl15 oblb15 vdd_rest 0 write_driver
xobl15 obl15 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
xoblb15 oblb15 0 0 0 sg13_lv_nmos w=3.2u l=0.13u
cobl15 obl15 0 9f
coblb15 oblb15 0 9f

* START STATE
* Row 5 starts at 0, opposite to the first write, and the other rows hold a checkerboard.
* The pair starts equalized at half the supply, as after a write. Left to the operating point,
* the floating pair settles wherever leakage takes it, near ground at tt.
.ic v(wbl)={vdd/2} v(wblb)={vdd/2}
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)=1.08 v(xcolumn.xcell1.q)=1.08 v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)=1.08 v(xcolumn.xcell3.q)=1.08 v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)=1.08 v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)=1.08
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)=1.08 v(xcolumn.xcell7.q)=1.08 v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)=1.08 v(xcolumn.xcell9.q)=1.08 v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)=1.08 v(xcolumn.xcell11.q)=1.08 v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)=1.08 v(xcolumn.xcell13.q)=1.08 v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)=1.08 v(xcolumn.xcell15.q)=1.08 v(xcolumn.xcell15.qb)=0

.control
set num_threads=1
save vdut#branch vwden#branch d wden wbl wblb wwl5 xcolumn.xcell0.q xcolumn.xcell1.q xcolumn.xcell2.q xcolumn.xcell3.q xcolumn.xcell4.q xcolumn.xcell5.q xcolumn.xcell6.q xcolumn.xcell7.q xcolumn.xcell8.q xcolumn.xcell9.q xcolumn.xcell10.q xcolumn.xcell11.q xcolumn.xcell12.q xcolumn.xcell13.q xcolumn.xcell14.q xcolumn.xcell15.q
tran 10p 15n
let low = vdd * 0.1
let mid = vdd * 0.5
let high = vdd * 0.9

* SWING AND EQUALIZE
* The pair is equalized once the lines are within 10 % of the supply of each other.
meas tran wden_up0 when v(wden)=$&mid rise=1
meas tran wden_up1 when v(wden)=$&mid rise=2
meas tran swing0 when v(wblb)=$&low fall=1 td=$&wden_up0
meas tran swing1 when v(wbl)=$&low fall=1 td=$&wden_up1
let swing0 = swing0 - wden_up0
let swing1 = swing1 - wden_up1
let gap = v(wbl) - v(wblb)
meas tran wden_down0 when v(wden)=$&mid fall=1
meas tran wden_down1 when v(wden)=$&mid fall=2
meas tran shut0 when gap=$&low fall=1 td=$&wden_down0
meas tran shut1 when gap=-$&low rise=1 td=$&wden_down1
meas tran level0 find v(wbl) at=5.5n
meas tran level1 find v(wbl) at=10.5n
meas tran turn when v(d)=$&mid rise=2
meas tran late when v(wblb)=$&low fall=1 td=$&turn
meas tran overturn when v(wbl)=$&high rise=1 td=$&turn
let late = late - turn
let overturn = overturn - turn
let swing_ns = max(swing0, swing1) * 1e9
let equalize_ns = max(shut0 - wden_down0, shut1 - wden_down1) * 1e9
let rest_level = min(level0, level1) / vdd
let late_swing_ns = late * 1e9
let overturn_ns = overturn * 1e9

* STORED VALUES
* Row 5 must read 1, 0 and 1 at the ends of the three cycles, the others never change.
let errors = 0
meas tran q0 find v(xcolumn.xcell5.q) at=4.9n
if q0 < mid
  let errors = errors + 1
end
meas tran q1 find v(xcolumn.xcell5.q) at=9.9n
if q1 > mid
  let errors = errors + 1
end
meas tran q2 find v(xcolumn.xcell5.q) at=14.9n
if q2 < mid
  let errors = errors + 1
end
foreach node xcolumn.xcell0.q xcolumn.xcell1.q xcolumn.xcell2.q xcolumn.xcell3.q xcolumn.xcell4.q xcolumn.xcell6.q xcolumn.xcell7.q xcolumn.xcell8.q xcolumn.xcell9.q xcolumn.xcell10.q xcolumn.xcell11.q xcolumn.xcell12.q xcolumn.xcell13.q xcolumn.xcell14.q xcolumn.xcell15.q
  meas tran qmax max v($node)
  meas tran qmin min v($node)
  if qmax - qmin > mid
    let errors = errors + 1
  end
end

* ENERGY
* Cycle 1 writes data opposite to cycle 0, with all 16 drivers on WDEN.
meas tran charge_dut integ i(vdut) from=5n to=10n
meas tran charge_wden integ i(vwden) from=5n to=10n
let energy_pj = -16 * charge_dut * vdd * 1e12
let wden_pj = -charge_wden * vdd * 1e12

print swing_ns equalize_ns rest_level late_swing_ns overturn_ns errors energy_pj wden_pj
.endc
.end
