.include ../../netlist/row_decoder.sp

* READ DECODERS
xdecoder0 0 0 0 0 rwlen0 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9
+ rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 supply 0 row_decoder
xdecoder1 supply 0 0 0 rwlen1 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9
+ rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 supply 0 row_decoder

* OUTPUT LOADS
xload0 load_q0 clk rd0 supply_load supply_load 0 sg13g2_dfrbpq_1
xload1 load_q1 clk rd1 supply_load supply_load 0 sg13g2_dfrbpq_1
