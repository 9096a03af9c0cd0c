* CELLS
.subckt flop D CK CKB Q VDD VSS
.include ../../build/cells/flop.spice
.ends
.subckt inv_min A Y VDD VSS
.include ../../build/cells/inv_min.spice
.ends
.subckt inv_1 A Y VDD VSS
.include ../../build/cells/inv_1.spice
.ends
.subckt inv_2 A Y VDD VSS
.include ../../build/cells/inv_2.spice
.ends
.subckt inv_4 A Y VDD VSS
.include ../../build/cells/inv_4.spice
.ends
.subckt wden_gate WE STPN FLIPN EN Y VDD VSS
.include ../../build/cells/wden_gate.spice
.ends
.subckt nand2 A B Y VDD VSS
.include ../../build/cells/nand2.spice
.ends
.subckt nand3 A B C Y VDD VSS
.include ../../build/cells/nand3.spice
.ends
.subckt nor2 A B Y VDD VSS
.include ../../build/cells/nor2.spice
.ends
.subckt nor2_2 A B Y VDD VSS
.include ../../build/cells/nor2_2.spice
.ends
.subckt predecoder A0 A1 EN P0 P1 P2 P3 VDD VSS
.include ../../build/cells/predecoder.spice
.ends
.subckt wordline_driver PA PB EN WL VDD VSS
.include ../../build/cells/wordline_driver.spice
.ends
.subckt write_driver D WDEN WBL WBLB VDD VSS
.include ../../build/cells/write_driver.spice
.ends
.subckt write_replica WWL WBL WBLB QN QBN VDD VSS
.include ../../build/cells/write_replica.spice
.ends
.include ../../netlist/control.sp
.include ../../netlist/input_register.sp
.include ../../netlist/row_decoder.sp

* SUPPLY
vsupply supply 0 {vdd}

* PINS
* Every pin is driven through 1 kohm from a source that the run deck adds (clk_source, we_source
* and so on), with 100 ps edges.
rclk clk_source clk 1k
rwe we_source we 1k
rwa0 wa0_source wa0 1k
rwa1 wa1_source wa1 1k
rwa2 wa2_source wa2 1k
rwa3 wa3_source wa3 1k
rwd0 wd0_source wd0 1k
rwd1 wd1_source wd1 1k
rwd2 wd2_source wd2 1k
rwd3 wd3_source wd3 1k
rwd4 wd4_source wd4 1k
rwd5 wd5_source wd5 1k
rwd6 wd6_source wd6 1k
rwd7 wd7_source wd7 1k
rwd8 wd8_source wd8 1k
rwd9 wd9_source wd9 1k
rwd10 wd10_source wd10 1k
rwd11 wd11_source wd11 1k
rwd12 wd12_source wd12 1k
rwd13 wd13_source wd13 1k
rwd14 wd14_source wd14 1k
rwd15 wd15_source wd15 1k
rra0_0 ra0_0_source ra0_0 1k
rra0_1 ra0_1_source ra0_1 1k
rra0_2 ra0_2_source ra0_2 1k
rra0_3 ra0_3_source ra0_3 1k
rra1_0 ra1_0_source ra1_0 1k
rra1_1 ra1_1_source ra1_1 1k
rra1_2 ra1_2_source ra1_2 1k
rra1_3 ra1_3_source ra1_3 1k

* CONTROL
* The whole control is placed, so CK carries its real load: the clock buffer's own CKB
* inverter, the delay line, the start pulse gate and the write replica's flop. DONE is held
* low, which leaves the read latch set after the first cycle. No state of the
* control reaches CK except through these gate loads.
xcontrol clk we_q 0 ck ckb rwlen0 rwlen1 pch_b sae saeb wwlen wden supply 0 control

* INPUT REGISTER
xregister ck we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14
+ wd15 ra0_0 ra0_1 ra0_2 ra0_3 ra1_0 ra1_1 ra1_2 ra1_3 we_q wa_q0 wa_q1 wa_q2 wa_q3 wd_q0 wd_q1
+ wd_q2 wd_q3 wd_q4 wd_q5 wd_q6 wd_q7 wd_q8 wd_q9 wd_q10 wd_q11 wd_q12 wd_q13 wd_q14 wd_q15 ra0_q0
+ ra0_q1 ra0_q2 ra0_q3 ra1_q0 ra1_q1 ra1_q2 ra1_q3 supply 0 input_register

* ROW DECODERS ON THE ADDRESS OUTPUTS
* Their enables are low, as they are at every clock edge of the macro, so no wordline moves
* and the wordlines need no load.
xwdecoder wa_q0 wa_q1 wa_q2 wa_q3 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 supply 0 row_decoder
xrdecoder0 ra0_q0 ra0_q1 ra0_q2 ra0_q3 0 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6
+ rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 supply 0 row_decoder
xrdecoder1 ra1_q0 ra1_q1 ra1_q2 ra1_q3 0 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6
+ rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 supply 0 row_decoder

* WRITE DRIVERS ON THE WORD OUTPUTS
* WDEN is low at the clock edge, so the bitlines stay equalized.
xwrite0 wd_q0 0 wbl0 wblb0 supply 0 write_driver
xwrite1 wd_q1 0 wbl1 wblb1 supply 0 write_driver
xwrite2 wd_q2 0 wbl2 wblb2 supply 0 write_driver
xwrite3 wd_q3 0 wbl3 wblb3 supply 0 write_driver
xwrite4 wd_q4 0 wbl4 wblb4 supply 0 write_driver
xwrite5 wd_q5 0 wbl5 wblb5 supply 0 write_driver
xwrite6 wd_q6 0 wbl6 wblb6 supply 0 write_driver
xwrite7 wd_q7 0 wbl7 wblb7 supply 0 write_driver
xwrite8 wd_q8 0 wbl8 wblb8 supply 0 write_driver
xwrite9 wd_q9 0 wbl9 wblb9 supply 0 write_driver
xwrite10 wd_q10 0 wbl10 wblb10 supply 0 write_driver
xwrite11 wd_q11 0 wbl11 wblb11 supply 0 write_driver
xwrite12 wd_q12 0 wbl12 wblb12 supply 0 write_driver
xwrite13 wd_q13 0 wbl13 wblb13 supply 0 write_driver
xwrite14 wd_q14 0 wbl14 wblb14 supply 0 write_driver
xwrite15 wd_q15 0 wbl15 wblb15 supply 0 write_driver

* OUTPUT WIRES
* The macro netlist has no wire on the register outputs. We add 20 fF to each, about 100 um
* at 0.2 fF/um, the length of the longest run from the register to a decoder or write driver.
cwe_q we_q 0 20f
cwa_q0 wa_q0 0 20f
cwa_q1 wa_q1 0 20f
cwa_q2 wa_q2 0 20f
cwa_q3 wa_q3 0 20f
cwd_q0 wd_q0 0 20f
cwd_q1 wd_q1 0 20f
cwd_q2 wd_q2 0 20f
cwd_q3 wd_q3 0 20f
cwd_q4 wd_q4 0 20f
cwd_q5 wd_q5 0 20f
cwd_q6 wd_q6 0 20f
cwd_q7 wd_q7 0 20f
cwd_q8 wd_q8 0 20f
cwd_q9 wd_q9 0 20f
cwd_q10 wd_q10 0 20f
cwd_q11 wd_q11 0 20f
cwd_q12 wd_q12 0 20f
cwd_q13 wd_q13 0 20f
cwd_q14 wd_q14 0 20f
cwd_q15 wd_q15 0 20f
cra0_q0 ra0_q0 0 20f
cra0_q1 ra0_q1 0 20f
cra0_q2 ra0_q2 0 20f
cra0_q3 ra0_q3 0 20f
cra1_q0 ra1_q0 0 20f
cra1_q1 ra1_q1 0 20f
cra1_q2 ra1_q2 0 20f
cra1_q3 ra1_q3 0 20f

* START STATE
* As in the control bench, so the control does not start from mid-rail latches
.ic v(xcontrol.rq)=0 v(xcontrol.rqb)={vdd} v(xcontrol.wq)=0 v(xcontrol.wqb)={vdd}
.ic v(xcontrol.xrwcell.q)=0 v(xcontrol.xrwcell.qb)={vdd}
