jinrow-regfile checkerboard and its inverse on both ports
.include $ROOT/benches/macro.inc
.include $ROOT/build/stimulus/checkerboard.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 172n 0 40p uic
wrdata readout.txt v(clk) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7)
+ v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15) v(rd1_0) v(rd1_1)
+ v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11)
+ v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)

* cell states, sampled on the 0.1 ns grid
linearize
wrdata cells.txt all
.endc
.end
