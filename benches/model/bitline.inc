* READ BITLINES
* The drawn column with both senses, every wordline low and the precharge off. A 10 uA sink
* discharges each read bitline from VDD, and its slope gives the capacitance over the read swing.
vsupply supply 0 {vdd}
vpch pch_b 0 {vdd}
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 supply supply supply 0 column
xsense0 rbl0 pch_b 0 supply spare0_n spare0_p supply 0 rbl_sense
xsense1 rbl1 pch_b 0 supply spare1_n spare1_p supply 0 rbl_sense
isink0 rbl0 0 pwl(0 0 0.1n 10u)
isink1 rbl1 0 pwl(0 0 0.1n 10u)
.ic v(rbl0)={vdd} v(rbl1)={vdd}
.csparam supply={vdd}
.csparam trip={sense_trip}

.control
set num_threads=1
let supply_volts = supply
let trip_volts = trip
tran 5p 4n 0 5p
let upper = supply_volts - 0.05
meas tran start0 when v(rbl0)=$&upper fall=1
meas tran end0 when v(rbl0)=$&trip_volts fall=1
meas tran start1 when v(rbl1)=$&upper fall=1
meas tran end1 when v(rbl1)=$&trip_volts fall=1
let bitline_capacitance_ff0 = 10e-6 * (end0 - start0) / (upper - trip_volts) * 1e15
echo "bitline_capacitance_ff.port0 = $&bitline_capacitance_ff0"
let bitline_capacitance_ff1 = 10e-6 * (end1 - start1) / (upper - trip_volts) * 1e15
echo "bitline_capacitance_ff.port1 = $&bitline_capacitance_ff1"
.endc
