write bitline swing of the write driver on the extracted column

* SUPPLY
vsupply supply 0 {vdd}

* INPUTS
* D = 1 is written, the pair is equalized for 3 ns with WDEN low, then D = 0 is written.
vwden wden 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.0n {vdd} 2.1n 0 5.0n 0 5.1n {vdd} 6.5n {vdd})
vdata d 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.5n {vdd} 3.6n 0)

* DRIVER AND COLUMN
* Every write and read wordline of the column is held low, so the cells only load the lines.
* The read bitlines sit at the supply, as after precharge.
xdriver d wden wbl wblb supply 0 write_driver
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ supply supply wbl wblb supply 0 column

* CELL STATES
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0

.control
set num_threads=1
save v(wden) v(wbl) v(wblb) v(supply)
tran 10p 6.5n 0 10p

* SWING OF THE SECOND WRITE
* Each result starts below zero, so a measure that fails leaves it there and no figure is printed.
meas tran supply_volts find v(supply) at=0.4n
let low = supply_volts / 10
let high = supply_volts - low
let half = supply_volts / 2
let wden_rise = -1
let wbl_low = -1
let wblb_high = -1
meas tran wden_rise when v(wden)=$&half rise=2
meas tran wbl_low when v(wbl)=$&low fall=1 td=4.9n
meas tran wblb_high when v(wblb)=$&high rise=1 td=4.9n
meas tran equalized_v find v(wbl) at=4.9n
print equalized_v
if wden_rise > 0 & wbl_low > 0 & wblb_high > 0
  let swing_ns = (max(wbl_low, wblb_high) - wden_rise) * 1e9
  print swing_ns
else
  echo swing not measured
end
.endc
.end
