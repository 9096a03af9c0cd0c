.include decoder_path.inc

* DECODER
xdecoder wwlen wwl0 supply 0 decoder_path
xrows wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 0 rows_low
