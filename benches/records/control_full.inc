.include ../../netlist/row_decoder.sp

* DECODERS
raddress address 0 1k
xwdecoder address address address address wwlen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9
+ wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 supply_load 0 row_decoder
xrdecoder0 address address address address rwlen0 rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6
+ rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 supply_load 0 row_decoder
xrdecoder1 address address address address rwlen1 rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6
+ rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 supply_load 0 row_decoder

* OUTPUT LOADS
xload0 load_q0 clk rd0 supply_load supply_load 0 sg13g2_dfrbpq_1
xload1 load_q1 clk rd1 supply_load supply_load 0 sg13g2_dfrbpq_1
