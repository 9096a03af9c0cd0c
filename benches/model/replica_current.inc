* REPLICA STACK
* RWL high and the precharge off, with the replica's bitline held by a source through its node
* name inside the replica.
vsupply supply 0 {vdd}
vrwl rwl 0 {vdd}
vpch pch_b 0 {vdd}
vrbl xreplica.rbl 0 {vdd}
xreplica rwl pch_b done supply 0 replica
.csparam supply={vdd}
.csparam trip={replica_trip}

.control
set num_threads=1
let supply_volts = supply
let trip_volts = trip

* EFFECTIVE CURRENT
* Charge-weighted over the swing from VDD to the replica's trip, as for the read stacks.
dc vrbl 0 1.4 2m
let resistance = 1 / abs(i(vrbl))
meas dc ohm_volts integ resistance from=$&trip_volts to=$&supply_volts
let replica_current_ua = (supply_volts - trip_volts) / ohm_volts * 1e6
echo "replica_current_ua = $&replica_current_ua"
.endc
