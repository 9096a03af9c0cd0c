* Trapezoidal in place of the configuration's gear. The strobe width at ff moved by over 1 % from
* a 10 ps cap to 5 ps with either method, and by under 1 % from 5 ps to 2.5 ps.
.option method=trap
.csparam replica_trip={replica_trip}

.control
set num_threads=1
save v(clk) v(rwl0_0) v(rwl1_1) v(rrwl) v(xreplica.rbl) v(done) v(sae) v(rd0) v(rd1)
+ v(supply)
tran 5p 8n 0 5p uic
meas tran supply_volts find v(supply) at=0.5n
let half = supply_volts / 2
let replica_trip_volts = replica_trip

* CLOCK TO WORDLINE
meas tran clock_rise when v(clk)=$&half rise=1 td=0.9n
meas tran wordline0 when v(rwl0_0)=$&half rise=1 td=0.9n
meas tran wordline1 when v(rwl1_1)=$&half rise=1 td=0.9n
let clock_to_wordline_ns0 = (wordline0 - clock_rise) * 1e9
echo "clock_to_wordline_ns.port0 = $&clock_to_wordline_ns0"
let clock_to_wordline_ns1 = (wordline1 - clock_rise) * 1e9
echo "clock_to_wordline_ns.port1 = $&clock_to_wordline_ns1"

* REPLICA
* One replica times both ports. Its bitline's fall comes from its block runs, and only the gate
* from its trip to DONE is taken from here. The replica's RWL edge stays in the log to compare
* the whole delay with the model's.
meas tran replica_wordline when v(rrwl)=$&half rise=1 td=0.9n
meas tran replica_tripped when v(xreplica.rbl)=$&replica_trip_volts fall=1 td=0.9n
meas tran done_rise when v(done)=$&half rise=1 td=0.9n
let replica_trip_to_done_ns = (done_rise - replica_tripped) * 1e9
echo "replica_trip_to_done_ns = $&replica_trip_to_done_ns"

* STROBE
* Port 0 reads a 1 and port 1 a 0, from latches that hold the opposite. One SAE line serves both.
meas tran sae_open when v(sae)=$&half rise=1 td=0.9n
meas tran sae_close when v(sae)=$&half fall=1 td=0.9n
let strobe_width_ns = (sae_close - sae_open) * 1e9
echo "strobe_width_ns = $&strobe_width_ns"
meas tran output0 when v(rd0)=$&half rise=1 td=0.9n
meas tran output1 when v(rd1)=$&half fall=1 td=0.9n
let strobe_to_output_ns0 = (output0 - done_rise) * 1e9
echo "strobe_to_output_ns.port0 = $&strobe_to_output_ns0"
let strobe_to_output_ns1 = (output1 - done_rise) * 1e9
echo "strobe_to_output_ns.port1 = $&strobe_to_output_ns1"
.endc
