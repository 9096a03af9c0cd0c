* REPLICA BITLINE
* The replica as placed, RWL low and the precharge off. A 10 uA sink discharges its bitline from
* VDD, and the slope gives the capacitance over the replica's own swing.
vsupply supply 0 {vdd}
vrwl rwl 0 0
vpch pch_b 0 {vdd}
xreplica rwl pch_b done supply 0 replica
isink xreplica.rbl 0 pwl(0 0 0.1n 10u)
.ic v(xreplica.rbl)={vdd}
.csparam supply={vdd}
.csparam trip={replica_trip}

.control
set num_threads=1
let supply_volts = supply
let trip_volts = trip

* The window holds a bitline of several times the replica's load.
tran 5p 10n 0 5p
let upper = supply_volts - 0.05
meas tran fall_start when v(xreplica.rbl)=$&upper fall=1
meas tran fall_end when v(xreplica.rbl)=$&trip_volts fall=1
let replica_capacitance_ff = 10e-6 * (fall_end - fall_start) / (upper - trip_volts) * 1e15
echo "replica_capacitance_ff = $&replica_capacitance_ff"
.endc
