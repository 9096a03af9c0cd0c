* READ STACKS
* WWL holds both cells open to their write bitlines, so the storage nodes sit at the rails while
* each stack discharges a bitline held by a source. The swept port of each cell reads, the other
* port is off on a precharged line.
vsupply supply 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 {vdd}
vrbl0 rbl0 0 {vdd}
vrbl1 rbl1 0 {vdd}
xone wwl rwl 0 supply 0 rbl0 supply supply 0 bitcell
xzero wwl 0 rwl 0 supply supply rbl1 supply 0 bitcell
.csparam supply={vdd}
.csparam trip={sense_trip}

.control
set num_threads=1
let supply_volts = supply
let trip_volts = trip

* EFFECTIVE CURRENT
* The bitline falls from VDD to the trip at dV/dt = I/C, so the charge-weighted current over that
* swing is the swing over the integral of 1/I.
dc vrbl0 0 1.4 2m
let resistance = 1 / abs(i(vrbl0))
meas dc ohm_volts0 integ resistance from=$&trip_volts to=$&supply_volts
let read_current_ua0 = (supply_volts - trip_volts) / ohm_volts0 * 1e6
echo "read_current_ua.port0 = $&read_current_ua0"

dc vrbl1 0 1.4 2m
let resistance = 1 / abs(i(vrbl1))
meas dc ohm_volts1 integ resistance from=$&trip_volts to=$&supply_volts
let read_current_ua1 = (supply_volts - trip_volts) / ohm_volts1 * 1e6
echo "read_current_ua.port1 = $&read_current_ua1"
.endc
