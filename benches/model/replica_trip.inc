* REPLICA TRIP
* RWL low and the precharge off, so the replica's skewed inverter alone sees its bitline. The
* source reaches the bitline by its node name inside the replica.
vsupply supply 0 {vdd}
vrwl rwl 0 0
vpch pch_b 0 {vdd}
vrbl xreplica.rbl 0 0
xreplica rwl pch_b done supply 0 replica

.control
set num_threads=1
dc vrbl 0 1.4 1m
let half = v(supply)[0] / 2
meas dc replica_trip_v when v(done)=$&half cross=1
.endc
