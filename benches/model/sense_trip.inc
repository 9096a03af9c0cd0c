* SENSE TRIP
* The precharge is off and the latch closed, so the skewed inverter alone sees RBL.
vsupply supply 0 {vdd}
vrbl rbl 0 0
vpch pch_b 0 {vdd}
xsense rbl pch_b 0 supply spare_n spare_p supply 0 rbl_sense

.control
set num_threads=1
dc vrbl 0 1.4 1m
let half = v(supply)[0] / 2
meas dc sense_trip_v when v(xsense.sense)=$&half cross=1
.endc
