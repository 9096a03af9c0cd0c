.include $ROOT/netlist/array.sp
.include $ROOT/netlist/row_decoder.sp
.include $ROOT/netlist/input_register.sp
.include $ROOT/netlist/control.sp
.include $ROOT/netlist/regfile.sp

* MACRO
* The supply node is not called vdd: beside the parameter vdd, ngspice left a net of that name
* unconnected once it was passed through a long subcircuit line.
xdut clk we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ ra0_0 ra0_1 ra0_2 ra0_3 ra1_0 ra1_1 ra1_2 ra1_3 rd0_0 rd0_1 rd0_2 rd0_3 rd0_4 rd0_5 rd0_6 rd0_7
+ rd0_8 rd0_9 rd0_10 rd0_11 rd0_12 rd0_13 rd0_14 rd0_15 rd1_0 rd1_1 rd1_2 rd1_3 rd1_4 rd1_5 rd1_6
+ rd1_7 rd1_8 rd1_9 rd1_10 rd1_11 rd1_12 rd1_13 rd1_14 rd1_15 supply 0 regfile

* START, TOLERANCE AND SOLVER
* Transients start from the seeded cell and latch states with uic. A DC operating point of
* the whole macro took ngspice over ten minutes and ended in source stepping. The relative
* tolerance is ngspice's default here, which ran the macro 2.3 times faster than 1e-4. The decks
* cap the time step at 40 ps, because 0.1 ns integrated the strobe chain short in cycles without a
* write, while half the cap moved no figure by 1 % at any corner. KLU gave the same waveforms as
* the default solver at tt, within 0.1 nV, in 83 % of its time.
.option reltol=1e-3 klu

* READ WORD LOADS
* Each RD bit drives the D input stage of a kit flip-flop on a supply of its own, clocked by the
* bench. The rest of the flip-flop is left out because RD never sees it.
.include $ROOT/benches/flop_load.inc
vload supply_load 0 {vdd}
xload_rd0_0 clk_source rd0_0 supply_load 0 flop_load
xload_rd0_1 clk_source rd0_1 supply_load 0 flop_load
xload_rd0_2 clk_source rd0_2 supply_load 0 flop_load
xload_rd0_3 clk_source rd0_3 supply_load 0 flop_load
xload_rd0_4 clk_source rd0_4 supply_load 0 flop_load
xload_rd0_5 clk_source rd0_5 supply_load 0 flop_load
xload_rd0_6 clk_source rd0_6 supply_load 0 flop_load
xload_rd0_7 clk_source rd0_7 supply_load 0 flop_load
xload_rd0_8 clk_source rd0_8 supply_load 0 flop_load
xload_rd0_9 clk_source rd0_9 supply_load 0 flop_load
xload_rd0_10 clk_source rd0_10 supply_load 0 flop_load
xload_rd0_11 clk_source rd0_11 supply_load 0 flop_load
xload_rd0_12 clk_source rd0_12 supply_load 0 flop_load
xload_rd0_13 clk_source rd0_13 supply_load 0 flop_load
xload_rd0_14 clk_source rd0_14 supply_load 0 flop_load
xload_rd0_15 clk_source rd0_15 supply_load 0 flop_load
xload_rd1_0 clk_source rd1_0 supply_load 0 flop_load
xload_rd1_1 clk_source rd1_1 supply_load 0 flop_load
xload_rd1_2 clk_source rd1_2 supply_load 0 flop_load
xload_rd1_3 clk_source rd1_3 supply_load 0 flop_load
xload_rd1_4 clk_source rd1_4 supply_load 0 flop_load
xload_rd1_5 clk_source rd1_5 supply_load 0 flop_load
xload_rd1_6 clk_source rd1_6 supply_load 0 flop_load
xload_rd1_7 clk_source rd1_7 supply_load 0 flop_load
xload_rd1_8 clk_source rd1_8 supply_load 0 flop_load
xload_rd1_9 clk_source rd1_9 supply_load 0 flop_load
xload_rd1_10 clk_source rd1_10 supply_load 0 flop_load
xload_rd1_11 clk_source rd1_11 supply_load 0 flop_load
xload_rd1_12 clk_source rd1_12 supply_load 0 flop_load
xload_rd1_13 clk_source rd1_13 supply_load 0 flop_load
xload_rd1_14 clk_source rd1_14 supply_load 0 flop_load
xload_rd1_15 clk_source rd1_15 supply_load 0 flop_load
