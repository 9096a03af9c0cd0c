jinrow-regfile read bitline trip against the strobe, both ports
.include $ROOT/netlist/column.sp
.include $ROOT/benches/read_path.inc

.control
set num_threads=1
save v(clk) v(sae0) v(sae1) v(xsense0.store) v(xsense1.store) v(rd0) v(rd1) v(supply)
* Half this step cap moved the margin by 0.6 % at ss on the extracted column.
tran 10p 5n uic

* MARGIN
* From the latch node taking the new level to the strobe closing on it, each port
meas tran supply_volts find v(supply) at=0.5n
let half = supply_volts / 2
meas tran store0 when v(xsense0.store)=$&half rise=1 td=1n
meas tran close0 when v(sae0)=$&half fall=1 td=1n
meas tran store1 when v(xsense1.store)=$&half rise=1 td=1n
meas tran close1 when v(sae1)=$&half fall=1 td=1n
let margin_ns = (close0 - store0) * 1e9
print margin_ns
let margin_ns = (close1 - store1) * 1e9
print margin_ns

* READ WORDS
meas tran rd0_end find v(rd0) at=4.9n
meas tran rd1_end find v(rd1) at=4.9n
let errors = (rd0_end lt half) + (rd1_end gt half)
print errors
.endc
.end
