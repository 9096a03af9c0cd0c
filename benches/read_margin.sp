jinrow-regfile read bitline trip against the strobe, both ports
.include $ROOT/netlist/column.sp
.include $ROOT/benches/read_path.inc
* The decoders are reduced to the read rows' drivers, and the output flops to their input stage.
.include $ROOT/benches/read_path_reduced.inc

* Trapezoidal in place of the configuration's gear. Gear at this cap moved the margin by over 1 %
* at half the cap at sf, and trapezoidal does not.
.option method=trap

.control
set num_threads=1
save v(clk) v(sae) v(xsense0.store) v(xsense1.store) v(rd0) v(rd1) v(supply)
tran 10p 5n 0 10p uic

* MARGIN
* From each port's latch node taking the new level to the strobe closing on it. Both ports close
* on the one SAE line, and each port is still printed, so the worse of the two is the figure.
meas tran supply_volts find v(supply) at=0.5n
let half = supply_volts / 2
meas tran store0 when v(xsense0.store)=$&half rise=1 td=1n
meas tran store1 when v(xsense1.store)=$&half rise=1 td=1n
meas tran sae_close when v(sae)=$&half fall=1 td=1n
let margin_ns = (sae_close - store0) * 1e9
print margin_ns
let margin_ns = (sae_close - store1) * 1e9
print margin_ns

* READ WORDS
meas tran rd0_end find v(rd0) at=4.9n
meas tran rd1_end find v(rd1) at=4.9n
let errors = (rd0_end lt half) + (rd1_end gt half)
print errors
.endc
.end
