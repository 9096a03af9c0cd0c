jinrow-regfile control strobes with their line loads
.include $ROOT/netlist/control.sp

* SUPPLIES
* The control has a supply of its own so that its energy can be read apart from its loads.
vsupply supply 0 {vdd}
vload supply_load 0 {vdd}

* INPUTS
* Edges at 1 and 6 ns. WE is sampled high and then low, so the second cycle writes nothing.
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
rclk clk_source clk 1k
vwe we_source 0 pwl(0 {vdd} 3.45n {vdd} 3.55n 0)
rwe we_source we 1k

* REGISTER BITS
* WE comes from a flop of the input register, clocked by the control's CK.
xwe we ck ckb we_q supply_load 0 flop

* CONTROL
xcontrol clk we_q done0 done1 ck ckb rwlen0 rwlen1 pch_b0 pch_b1 sae0 saeb0 sae1 saeb1 wwlen wden
+ supply 0 control

* REGISTER CLOCK DRIVER ON CK
xckb1 ck clock_b supply_load 0 inv_4
xckb2 ck clock_b supply_load 0 inv_4
xckb3 ck clock_b supply_load 0 inv_4
xckn ck clock_n supply_load 0 inv_4
xck1 clock_n clock supply_load 0 inv_4
xck2 clock_n clock supply_load 0 inv_4
xck3 clock_n clock supply_load 0 inv_4
* wire and the clock gates of 29 flops
cclock clock 0 58f
cclock_b clock_b 0 58f

* READ REPLICAS
xrpre0 supply_load supply_load rwlen0 rnc0_0 rnc0_1 rnc0_2 rpre0 supply_load 0 predecoder
xrwl0 supply_load rpre0 rrwl0 supply_load 0 wordline_driver
xreplica0 rrwl0 pch_b0 done0 supply_load 0 replica
xrpre1 supply_load supply_load rwlen1 rnc1_0 rnc1_1 rnc1_2 rpre1 supply_load 0 predecoder
xrwl1 supply_load rpre1 rrwl1 supply_load 0 wordline_driver
xreplica1 rrwl1 pch_b1 done1 supply_load 0 replica

* DECODER ENABLES
* The EN gates of the upper predecoder of each row decoder, four NAND3 inputs
xrenable0n 0 rwlen0 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=4
xrenable0p supply_load rwlen0 supply_load supply_load sg13_lv_pmos w=1.6u l=0.13u ng=4
xrenable1n 0 rwlen1 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=4
xrenable1p supply_load rwlen1 supply_load supply_load sg13_lv_pmos w=1.6u l=0.13u ng=4
xwenablen 0 wwlen 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=4
xwenablep supply_load wwlen supply_load supply_load sg13_lv_pmos w=1.6u l=0.13u ng=4

* STROBE AND PRECHARGE LINES
* Each line runs about 60 um along its 16 sense cells, and carries their gates: on SAE the
* latch's NMOS pass device and PMOS feedback device, on SAEB the PMOS pass device and NMOS
* feedback device, on PCH_B the precharge PMOS.
cpch_b0 pch_b0 0 12f
csae0 sae0 0 12f
csaeb0 saeb0 0 12f
cpch_b1 pch_b1 0 12f
csae1 sae1 0 12f
csaeb1 saeb1 0 12f
xsae0n 0 sae0 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xsae0p supply_load sae0 supply_load supply_load sg13_lv_pmos w=2.4u l=0.13u ng=16
xsaeb0n 0 saeb0 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xsaeb0p supply_load saeb0 supply_load supply_load sg13_lv_pmos w=2.4u l=0.13u ng=16
xpch0 supply_load pch_b0 supply_load supply_load sg13_lv_pmos w=8.0u l=0.13u ng=16
xsae1n 0 sae1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xsae1p supply_load sae1 supply_load supply_load sg13_lv_pmos w=2.4u l=0.13u ng=16
xsaeb1n 0 saeb1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
xsaeb1p supply_load saeb1 supply_load supply_load sg13_lv_pmos w=2.4u l=0.13u ng=16
xpch1 supply_load pch_b1 supply_load supply_load sg13_lv_pmos w=8.0u l=0.13u ng=16

* WDEN
* The tail NMOS and the two restore PMOS of 16 write drivers, and about 150 um of wire
xwdenn 0 wden 0 0 sg13_lv_nmos w=22.4u l=0.13u ng=32
xwdenp supply_load wden supply_load supply_load sg13_lv_pmos w=6.4u l=0.13u ng=32
cwden wden 0 30f

* START STATE
* Reads not finished and no write done, as in the write bench, so the first cycle runs in order
.ic v(xcontrol.rq0)=0 v(xcontrol.rqb0)={vdd} v(xcontrol.rq1)=0 v(xcontrol.rqb1)={vdd}
.ic v(xcontrol.fin0)=0 v(xcontrol.finb0)={vdd} v(xcontrol.fin1)=0 v(xcontrol.finb1)={vdd}
.ic v(xcontrol.wdone)=0 v(xcontrol.wdoneb)={vdd}
.ic v(xcontrol.xrwcell.q)=0 v(xcontrol.xrwcell.qb)={vdd}
.ic v(we_q)=0

.control
set num_threads=1
* Half this step cap moved the strobe widths by up to 0.99 % and the strobe levels by under 1 mV.
tran 10p 11n 0 10p uic

* STROBE LEVELS AND WIDTHS
* Each strobe is measured in both cycles. The pulse must cross half the supply,
* otherwise the measure fails and the run is void.
meas tran supply_volts avg v(supply) from=1n to=11n
let half = supply_volts / 2
let sae_high_v = 2 * supply_volts
let saeb_low_v = -supply_volts
let strobe_width_ns = 5
let saeb_width_ns = 5
let strobe_delay_ns = 0
foreach edge 1n 6n
  let stop = $edge + 5n
  meas tran peak0 max v(sae0) from=$edge to=$&stop
  meas tran peak1 max v(sae1) from=$edge to=$&stop
  meas tran trough0 min v(saeb0) from=$edge to=$&stop
  meas tran trough1 min v(saeb1) from=$edge to=$&stop
  let sae_high_v = min(sae_high_v, min(peak0, peak1))
  let saeb_low_v = max(saeb_low_v, max(trough0, trough1))
  meas tran clock_rise when v(clk)=$&half rise=1 td=$edge
  meas tran up0 when v(sae0)=$&half rise=1 td=$edge
  meas tran down0 when v(sae0)=$&half fall=1 td=$&up0
  meas tran up1 when v(sae1)=$&half rise=1 td=$edge
  meas tran down1 when v(sae1)=$&half fall=1 td=$&up1
  meas tran open0 when v(saeb0)=$&half fall=1 td=$edge
  meas tran close0 when v(saeb0)=$&half rise=1 td=$&open0
  meas tran open1 when v(saeb1)=$&half fall=1 td=$edge
  meas tran close1 when v(saeb1)=$&half rise=1 td=$&open1
  let strobe_width_ns = min(strobe_width_ns, min(down0 - up0, down1 - up1) * 1e9)
  let saeb_width_ns = min(saeb_width_ns, min(close0 - open0, close1 - open1) * 1e9)
  let strobe_delay_ns = max(strobe_delay_ns, (max(max(up0, up1), max(open0, open1)) - clock_rise) * 1e9)
end
let strobe_swing = min(sae_high_v, supply_volts - saeb_low_v) / supply_volts
print sae_high_v saeb_low_v strobe_width_ns saeb_width_ns strobe_delay_ns strobe_swing

* CONTROL ENERGY
meas tran control_amps avg i(vsupply) from=1n to=11n
let control_pj = -control_amps * supply_volts * 5n * 1e12
print control_pj
.endc
.end
