jinrow-regfile read bitline precharge from a discharged bitline, drawn sense on the drawn column
.include $ROOT/benches/flop_load.inc

* SUPPLY
vsupply supply 0 {vdd}
vflop flop_supply 0 {vdd}

* CONTROLS
* PCH_B falls at 0.5 ns with the latch closed, SAE low and SAEB high.
vpch pch_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rpch pch_in pch_b 1k
vsae sae_in 0 0
rsae sae_in sae 1k
vsaeb saeb_in 0 {vdd}
rsaeb saeb_in saeb 1k

* SENSE
* Port 0's sense, whose OUTN drives the read word flip-flop.
xsense rbl pch_b sae saeb rd spare supply 0 rbl_sense
vclk clk 0 0
xflop clk rd flop_supply 0 flop_load

* LOAD
* RBL0 of the drawn column with every wordline low and the write bitlines idle high. RBL1 is held
* at the supply, as its own precharge holds it, so its coupling loads RBL0 as in the array.
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl supply supply supply supply 0 column

* START
* The bitline starts fully discharged and the latch holds a 0. The cells hold q low so that no
* read stack sits on its bitline.
.ic v(rbl)=0 v(xsense.store)=0
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
+ v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
+ v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
+ v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
+ v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
+ v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
+ v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
+ v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
+ v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
+ v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
+ v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
+ v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
+ v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
+ v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
+ v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
+ v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

.control
set num_threads=1
save v(pch_b) v(rbl) v(supply)
tran 5p 3n 0 5p

* PRECHARGE
* Both crossings must be found, or the figure is void.
meas tran supply_volts find v(supply) at=0.4n
let half = supply_volts / 2
let restored = supply_volts * 0.95
meas tran pch_fall when v(pch_b)=$&half fall=1
meas tran rbl_restored when v(rbl)=$&restored rise=1
let precharge_ns = (rbl_restored - pch_fall) * 1e9
print precharge_ns
.endc
.end
