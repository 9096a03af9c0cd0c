.include ../../netlist/row_decoder.sp

* DECODER
rwa wa_low 0 1k
xdecoder wa_low wa_low wa_low wa_low wwlen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 supply 0 row_decoder
