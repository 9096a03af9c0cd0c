jinrow-regfile write and dual read in every 5 ns cycle
.include $ROOT/benches/macro.inc
.include $ROOT/build/stimulus/cycle.inc

* The 0.95 V point keeps the 20 ps cap. Its reads settle at the next edge, and at 40 ps its count
* of wrong bits moved.
.csparam low_supply={vdd < 1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if low_supply
  tran 0.1n 52n 0 20p uic
else
  tran 0.1n 52n 0 40p uic
end
wrdata readout.txt v(clk) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7)
+ v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15) v(rd1_0) v(rd1_1)
+ v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11)
+ v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)
.endc
.end
