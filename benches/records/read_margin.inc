* CELLS
.subckt bitcell WWL RWL0 RWL1 WBL WBLB RBL0 RBL1 VDD VSS
.include ../../build/cells/bitcell.spice
.ends
.subckt rbl_sense RBL PCH_B SAE SAEB OUTN OUTP VDD VSS
.include ../../build/cells/rbl_sense.spice
.ends

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vrwl rwl_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrwl rwl_in rwl 1k
crwl rwl vss 12f
vpch pch_in 0 pwl(0 0 0.3n 0 0.4n {vdd})
rpch pch_in pch_b 1k
vsae sae 0 {vdd}
vsaeb saeb 0 0

* READ STACK ON A BITLINE
* The selected cell sits outside a column so that its own stack current can be read in vcell.
xselected 0 rwl 0 vdd vdd cell vdd vdd vss bitcell
vcell rbl cell 0
xu1 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu2 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu3 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu4 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu5 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu6 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu7 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu8 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu9 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu10 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu11 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu12 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu13 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu14 0 0 0 vdd vdd rbl vdd vdd vss bitcell
xu15 0 0 0 vdd vdd rbl vdd vdd vss bitcell
cwire rbl vss 9f
xsense rbl pch_b sae saeb outn outp vdd vss rbl_sense
cload outn vss 7f
.ic v(xselected.q)={vdd} v(xselected.qb)=0
+ v(xu1.q)=0 v(xu1.qb)={vdd}
+ v(xu2.q)=0 v(xu2.qb)={vdd}
+ v(xu3.q)=0 v(xu3.qb)={vdd}
+ v(xu4.q)=0 v(xu4.qb)={vdd}
+ v(xu5.q)=0 v(xu5.qb)={vdd}
+ v(xu6.q)=0 v(xu6.qb)={vdd}
+ v(xu7.q)=0 v(xu7.qb)={vdd}
+ v(xu8.q)=0 v(xu8.qb)={vdd}
+ v(xu9.q)=0 v(xu9.qb)={vdd}
+ v(xu10.q)=0 v(xu10.qb)={vdd}
+ v(xu11.q)=0 v(xu11.qb)={vdd}
+ v(xu12.q)=0 v(xu12.qb)={vdd}
+ v(xu13.q)=0 v(xu13.qb)={vdd}
+ v(xu14.q)=0 v(xu14.qb)={vdd}
+ v(xu15.q)=0 v(xu15.qb)={vdd}

* SENSE TRIP
vtrip trip_in 0 0
xtrip trip_in vdd vdd vss trip_outn trip_outp vdd vss rbl_sense

.csparam supply={vdd}

.control
set num_threads=1
let samples = 100
let current = unitvec(samples)
let fall = unitvec(samples)
let sensed = unitvec(samples)
let trip = unitvec(samples)
let half = supply / 2
let level = 0.6 * supply
let upper = 0.8 * supply

* SAMPLES
* mc_source reads the deck again and draws new mismatch for the seed set just before.
let n = 0
while n < samples
  let seed = n + 1
  setseed $&seed
  mc_source
  dc vtrip 0 $&supply 1m
  meas dc tripped when v(xtrip.sense)=$&half
  let trip[n] = tripped
  tran 5p 3n
  meas tran start when v(rwl)=$&half rise=1
  meas tran fallen when v(rbl)=$&level fall=1
  meas tran flipped when v(xsense.sense)=$&half rise=1
  meas tran stack find i(vcell) when v(rbl)=$&upper fall=1
  let current[n] = stack
  let fall[n] = fallen - start
  let sensed[n] = flipped - start
  let n = n + 1
end

* STATISTICS
setplot const
* The bitline time goes as the swing to the trip over the stack current. The cell's and the
* replica's draws are independent, k replica stacks average their currents, and the factor
* covers the combined deviation at 4 sigma.
let current_mean = mean(current)
let current_sigma = stddev(current) / current_mean
let fall_mean = mean(fall)
let fall_sigma = stddev(fall) / fall_mean
let sensed_mean = mean(sensed)
let sensed_sigma = stddev(sensed) / sensed_mean
let trip_mean = mean(trip)
let trip_sigma = stddev(trip)
let trip_share = trip_sigma / (supply - trip_mean)
let combined_k1 = sqrt(2 * current_sigma^2 + 2 * trip_share^2)
let combined_k2 = sqrt(1.5 * current_sigma^2 + 2 * trip_share^2)
let combined_k4 = sqrt(1.25 * current_sigma^2 + 2 * trip_share^2)
let factor_k1 = 1 / (1 - 4 * combined_k1)
let factor_k2 = 1 / (1 - 4 * combined_k2)
let factor_k4 = 1 / (1 - 4 * combined_k4)
print samples current_mean current_sigma fall_mean fall_sigma sensed_mean sensed_sigma
print trip_mean trip_sigma trip_share
print factor_k1 factor_k2 factor_k4
.endc
