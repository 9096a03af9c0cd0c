jinrow-regfile control with its write and read paths and line loads
.include $ROOT/netlist/column.sp
.include $ROOT/netlist/control.sp

* SUPPLIES
* The control has a supply of its own so that its energy can be read apart from its loads.
vsupply supply 0 {vdd}
vload supply_load 0 {vdd}

* INPUTS
* Edges at 1 ns and every period after it, 5 ns unless a search sets another. The first two cycles
* write row 0 with 1 and then 0, the third writes nothing and the fourth writes 1 again. Every
* cycle reads row 0 on both ports. WE and the word change half a period after an edge.
.param period=5n
.csparam period={period}
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n {period/2-0.1n} {period})
rclk clk_source clk 1k
vwe we_source 0 pwl(0 {vdd} {1n+1.5*period-0.05n} {vdd} {1n+1.5*period+0.05n} 0
+ {1n+2.5*period-0.05n} 0 {1n+2.5*period+0.05n} {vdd})
rwe we_source we 1k
vwd wd_source 0 pwl(0 {vdd} {1n+0.5*period-0.05n} {vdd} {1n+0.5*period+0.05n} 0
+ {1n+1.5*period-0.05n} 0 {1n+1.5*period+0.05n} {vdd})
rwd wd_source wd 1k

* REGISTER BITS
* WE and the word come from flops of the input register, clocked by the control's CK
xwe we ck ckb we_q supply_load 0 flop
xwd wd ck ckb wd_q supply_load 0 flop

* CONTROL
xcontrol clk we_q done ck ckb rwlen0 rwlen1 pch_b sae saeb wwlen wden supply 0 control

* REGISTER CLOCK DRIVER ON CK
xckb1 ck clock_b supply_load 0 inv_4
xckb2 ck clock_b supply_load 0 inv_4
xckn ck clock_n supply_load 0 inv_4
xck1 clock_n clock supply_load 0 inv_4
xck2 clock_n clock supply_load 0 inv_4
* wire and the clock gates of 29 flops
cclock clock 0 58f
cclock_b clock_b 0 58f

* READ REPLICA
xrwl supply_load supply_load rwlen0 rrwl supply_load 0 wordline_driver
xreplica rrwl pch_b done supply_load 0 replica

* DECODERS AND OUTPUT LOADS
* All three decoders select row 0, so a read of the row being written is timed against its write.
* The decoders are reduced to the selected row's driver, and the output flops to their input stage.
.include $ROOT/benches/control_reduced.inc

* COLUMN, WRITE DRIVER AND SENSES
xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12
+ rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9
+ rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 rbl0 rbl1 wbl wblb supply_load 0 column
xdriver wd_q wden wbl wblb supply_load 0 write_driver
xsense0 rbl0 pch_b sae saeb rd0 spare0 supply_load 0 rbl_sense
xsense1 rbl1 pch_b sae saeb spare1 rd1 supply_load 0 rbl_sense

* ROW LOADS
* The row's 15 other columns: 2.17 fF of extracted write wordline and two 0.20 um access gates
* each, 1.46 fF of read wordline and one 0.20 um read gate each.
cwwl0 wwl0 0 32.6f
xwrow 0 wwl0 0 0 sg13_lv_nmos w=6.0u l=0.13u ng=30
crwl0 rwl0_0 0 21.9f
xrrow0 0 rwl0_0 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=15
crwl1 rwl1_0 0 21.9f
xrrow1 0 rwl1_0 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=15

.include $ROOT/benches/line_loads.inc

* START STATE
* Row 0 holds 0 and the other rows alternate. The read latch is idle, the write latch reset,
* the replica bitline precharged and the write replica holding the opposite of its target, as
* after a cycle without a write. A DONE left high from the supply's start would write row 0
* before the first read.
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
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(xsense0.store)=0 v(xsense1.store)=0
.ic v(xreplica.rbl)={vdd} v(done)=0
.ic v(xcontrol.rq)=0 v(xcontrol.rqb)={vdd} v(xcontrol.wq)=0 v(xcontrol.wqb)={vdd}
.ic v(xcontrol.xrwcell.q)=0 v(xcontrol.xrwcell.qb)={vdd}
.ic v(we_q)=0 v(wd_q)=0

* Trapezoidal in place of the configuration's gear. At this cap half the cap moves no figure by
* 1 %, in about 40 % fewer iterations than gear at half the cap.
.option method=trap

.control
set num_threads=1
let last_edge = 1n + 4 * period
* The run goes on 1.5 ns past the last edge, because at ss and -40 C the last write's low bitline
* passes 40 % of the supply up to 0.7 ns after that edge.
let stop_time = last_edge + 1.5n
tran 20p $&stop_time 0 20p uic
meas tran supply_volts avg v(supply) from=1n to=$&last_edge
let half = supply_volts / 2
let low = supply_volts / 10
let high = supply_volts - low

* STROBE LEVELS AND WIDTHS
* Each strobe is measured in every cycle. The pulse must cross half the supply, otherwise the
* measure fails and the run is void. SAE and SAEB each reach both ports' senses now, so the one
* line is held to the limits that took the worse of the two port lines before.
let sae_high_v = 2 * supply_volts
let saeb_low_v = -supply_volts
let strobe_width_ns = 5
let saeb_width_ns = 5
let strobe_delay_ns = 0
foreach k 0 1 2 3
  let edge = 1n + $k * period
  let stop = edge + period
  meas tran peak max v(sae) from=$&edge to=$&stop
  meas tran trough min v(saeb) from=$&edge to=$&stop
  let sae_high_v = min(sae_high_v, peak)
  let saeb_low_v = max(saeb_low_v, trough)
  meas tran clock_rise when v(clk)=$&half rise=1 td=$&edge
  meas tran sae_up when v(sae)=$&half rise=1 td=$&edge
  meas tran sae_down when v(sae)=$&half fall=1 td=$&sae_up
  meas tran saeb_open when v(saeb)=$&half fall=1 td=$&edge
  meas tran saeb_close when v(saeb)=$&half rise=1 td=$&saeb_open
  let strobe_width_ns = min(strobe_width_ns, (sae_down - sae_up) * 1e9)
  let saeb_width_ns = min(saeb_width_ns, (saeb_close - saeb_open) * 1e9)
  let strobe_delay_ns = max(strobe_delay_ns, (max(sae_up, saeb_open) - clock_rise) * 1e9)
end
let strobe_swing = min(sae_high_v, supply_volts - saeb_low_v) / supply_volts
print sae_high_v saeb_low_v strobe_width_ns saeb_width_ns strobe_delay_ns strobe_swing

* WRITE END
* Each write must leave its row below 10 % of the supply, and WDEN low, before the next edge.
* The bitline pulled low may pass 40 % of the supply only once the row is below 10 %. Cycles 1
* and 4 write 1 and pull WBLB low, cycle 2 writes 0 and pulls WBL low.
* The equalized pair settles near half the supply, so the low line is timed at 40 % of it, which
* it passes sooner than half.
let forty = supply_volts * 0.4
let write_end_ns = 5
let wden_order_ns = 5
let index = 0
foreach k 0 1 3
  let edge = 1n + $k * period
  let next = edge + period
  meas tran row_up when v(wwl0)=$&half rise=1 td=$&edge
  meas tran row_closed when v(wwl0)=$&low fall=1 td=$&row_up
  meas tran wden_off when v(wden)=$&low fall=1 td=$&row_up
  if index eq 1
    meas tran released when v(wbl)=$&forty rise=1 td=$&row_up
  else
    meas tran released when v(wblb)=$&forty rise=1 td=$&row_up
  end
  let write_end_ns = min(write_end_ns, (next - max(row_closed, wden_off)) * 1e9)
  let wden_order_ns = min(wden_order_ns, (released - row_closed) * 1e9)
  let index = index + 1
end

* READ BEFORE WRITE
* Both read wordlines of row 0 are below 10 % before the storage nodes of the row cross.
let read_first_ns = 5
foreach k 0 1 3
  let edge = 1n + $k * period
  meas tran row_flips when v(xcolumn.xcell0.q)=v(xcolumn.xcell0.qb) cross=1 td=$&edge
  meas tran read0_up when v(rwl0_0)=$&half rise=1 td=$&edge
  meas tran read0_closed when v(rwl0_0)=$&low fall=1 td=$&read0_up
  meas tran read1_up when v(rwl1_0)=$&half rise=1 td=$&edge
  meas tran read1_closed when v(rwl1_0)=$&low fall=1 td=$&read1_up
  let read_first_ns = min(read_first_ns, (row_flips - max(read0_closed, read1_closed)) * 1e9)
end

* CYCLE START AGAINST THE PREVIOUS READ
* DONE of the previous cycle is below half the supply before the next start pulses end.
let done_start_ns = 5
foreach k 1 2 3
  let edge = 1n + $k * period
  let previous = edge - period
  meas tran done_up when v(done)=$&half rise=1 td=$&previous
  meas tran done_down when v(done)=$&half fall=1 td=$&done_up
  meas tran start_ends when v(xcontrol.stp)=$&half fall=1 td=$&edge
  meas tran early_ends when v(xcontrol.stp0n)=$&half rise=1 td=$&edge
  let done_start_ns = min(done_start_ns, (min(start_ends, early_ends) - done_down) * 1e9)
end

* REPLICA TARGET
* The target changes only while WDEN is low: after the previous write's WDEN has fallen and
* before this cycle's WDEN rises, in the write after a write and in the cycle after it.
meas tran previous_up when v(wwl0)=$&half rise=1 td=1n
meas tran previous_off when v(wden)=$&low fall=1 td=$&previous_up
let edge1 = 1n + period
let edge2 = 1n + 2 * period
meas tran target_moves when v(xcontrol.tgt)=$&half cross=1 td=$&edge1
meas tran wden_on when v(wden)=$&low rise=1 td=$&edge1
let target_ns = min(target_moves - previous_off, wden_on - target_moves) * 1e9
meas tran previous_up when v(wwl0)=$&half rise=1 td=$&edge1
meas tran previous_off when v(wden)=$&low fall=1 td=$&previous_up
meas tran target_moves when v(xcontrol.tgt)=$&half cross=1 td=$&edge2
let target_ns = min(target_ns, (target_moves - previous_off) * 1e9)
let end_margin_ns = min(write_end_ns, done_start_ns)
let order_ns = min(min(read_first_ns, wden_order_ns), target_ns)
print write_end_ns wden_order_ns read_first_ns done_start_ns target_ns end_margin_ns order_ns

* READS
* Row 0 holds 0, 1, 0 and 0 when cycles 1 to 4 read it, because each read is latched before
* that cycle's write.
let read_errors = 0
let expected = 0
let cycle = 0
foreach word 0 1 0 0
  let sample = 1n + (cycle + 1) * period - 0.1n
  meas tran port0 find v(rd0) at=$&sample
  meas tran port1 find v(rd1) at=$&sample
  let read_errors = read_errors + ((port0 gt half) ne $word) + ((port1 gt half) ne $word)
  let cycle = cycle + 1
end
print read_errors

* CONTROL ENERGY
meas tran control_amps avg i(vsupply) from=1n to=$&last_edge
let control_pj = -control_amps * supply_volts * period * 1e12
print control_pj
.endc
.end
