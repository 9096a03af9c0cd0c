* READ WORD LOAD, WHOLE KIT CELL
* The load as the kit's sg13g2_dfrbpq_1 with RESET_B tied high and Q left open, in place of the
* input stage of benches/flop_load.inc. The kit cell itself comes with the deck's cells.
.subckt flop_load CLK D VDD VSS
xflop q CLK D VDD VDD VSS sg13g2_dfrbpq_1
.ends flop_load
