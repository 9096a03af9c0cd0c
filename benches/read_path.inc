.include $ROOT/netlist/control.sp

* SUPPLY AND CLOCK
vsupply supply 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.4n 5n)
rclk clk_source clk 1k

* CONTROL WITH THE READ REPLICA
* No write, so the cycle ends once both strobes have closed.
xcontrol clk 0 done ck ckb rwlen0 rwlen1 pch_b sae saeb wwlen wden supply 0 control
xrwl supply supply rwlen0 rrwl supply 0 wordline_driver
xreplica rrwl pch_b done supply 0 replica

* COLUMN AND SENSE
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7
+ rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rwl1_0 rwl1_1 rwl1_2 rwl1_3
+ rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15
+ rbl0 rbl1 supply supply supply 0 column
xsense0 rbl0 pch_b sae saeb rd0 spare0 supply 0 rbl_sense
xsense1 rbl1 pch_b sae saeb spare1 rd1 supply 0 rbl_sense

* ROW LOADS
* The selected lines carry the read gates and the extracted wire, 1.46 fF a column, of the row's
* 15 other columns.
xrow0 0 rwl0_0 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=15
xrow1 0 rwl1_1 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=15
crow0 rwl0_0 0 21.9f
crow1 rwl1_1 0 21.9f

.include $ROOT/benches/line_loads.inc

* OUTPUT LOAD SUPPLY
vload supply_load 0 {vdd}

* START STATE
* Row 0 holds 1, so its port 0 stack pulls RBL0 down, and row 1 holds 0, so its port 1 stack
* pulls RBL1 down. The latches hold the opposite of what they will read.
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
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
.ic v(spare0)={vdd} v(rd1)={vdd} v(rd0)=0 v(spare1)=0
.ic v(xcontrol.rq)=0 v(xcontrol.rqb)={vdd} v(xcontrol.wq)=0 v(xcontrol.wqb)={vdd}
.ic v(xcontrol.xrwcell.q)=0 v(xcontrol.xrwcell.qb)={vdd}
