jinrow-regfile write time through the control's own wordline pulse
.include $ROOT/netlist/column.sp
.include $ROOT/netlist/control.sp

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
rclk clk_source clk 1k
vwe we_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
rwe we_source we 1k

* REGISTER BITS
* WE and the write word come from flops of the input register, clocked by the control's CK
xwe we ck ckb we_q supply 0 flop
xdata we ck ckb data supply 0 flop

* CONTROL WITH THE READ REPLICA
xcontrol clk we_q done ck ckb rwlen0 rwlen1 pch_b sae saeb wwlen wden supply 0 control
xrwl supply supply rwlen0 rrwl supply 0 wordline_driver
xreplica rrwl pch_b done supply 0 replica

* WRITE ROW 0 OF ONE COLUMN
* The decoder is reduced to row 0's driver.
.include $ROOT/benches/write_reduced.inc
xdriver data wden wbl wblb supply 0 write_driver
xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 wbl wblb supply 0 column

* ROW LOAD
* The column brings its own bitline and wordline wiring. The row's 15 other columns add 2.17 fF
* of extracted wordline each and two 0.20 um access gates each, drawn here as one device of 30
* such fingers with its channel held low, the heaviest case.
cwwl0 wwl0 0 32.6f
xrowload 0 wwl0 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=30

.include $ROOT/benches/line_loads.inc

* START STATE
* The cell under test holds 0 and is written with 1; the other rows hold alternate values.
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
* Control before its first cycle: reads not finished and no write done, so no wordline can open
* before the reads of the first cycle have closed their latches
.ic v(xcontrol.rq)=0 v(xcontrol.rqb)={vdd} v(xcontrol.wq)=0 v(xcontrol.wqb)={vdd}
.ic v(xcontrol.xrwcell.q)=0 v(xcontrol.xrwcell.qb)={vdd}
.ic v(we_q)=0 v(data)=0

* Trapezoidal in place of the configuration's gear. At this cap half the cap moves the time by
* under 0.1 %, in about half the iterations of gear at 10 ps.
.option method=trap

.control
set num_threads=1
* uic, since the operating point failed for most mismatch samples at ss and -40 C
tran 40p 6n 0 40p uic
meas tran supply_volts find v(supply) at=0.5n
let half = supply_volts / 2
* The wordline rise is the first one in the nanosecond before the crossing, so that a write in
* the power-up cycle, which uic can let through, is timed by its own pulse
meas tran cell_cross when v(xcolumn.xcell0.q)=v(xcolumn.xcell0.qb) cross=1
let window_start = cell_cross - 1e-9
meas tran wordline_rise when v(wwl0)=$&half rise=1 td=$&window_start
let time_ns = (cell_cross - wordline_rise) * 1e9
print time_ns
.endc
.end
