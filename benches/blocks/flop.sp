Flop block bench

* CORNER
* Another corner takes its own section, supply and temperature here.
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* CELLS
.subckt flop D CK CKB Q VDD VSS
.include ../../build/cells/flop.spice
.ends
.subckt inv_1 A Y VDD VSS
.include ../../build/cells/inv_1.spice
.ends
.subckt inv_4 A Y VDD VSS
.include ../../build/cells/inv_4.spice
.ends
.include ../../netlist/input_register.sp

* SUPPLIES
vdut vdd_dut 0 {vdd}
vbuf vdd_buf 0 {vdd}

* CLOCK
* Rising edges at 6, 11, 16, 21 and 26 ns, through the control's two-stage clock buffer.
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_s clk_r 1k
xbuf1 clk_r clkn vdd_buf 0 inv_1
xbuf2 clkn ck vdd_buf 0 inv_4

* BIT UNDER TEST
* Its D crosses mid-rail at rise_at, fall_at and back_at, which the sweeps below move
* around the edges at 6 and 11 ns.
.param rise_at=3.55n fall_at=8.55n back_at=40n
vd0 d0_s 0 pwl(0 0 {rise_at-50p} 0 {rise_at+50p} {vdd} {fall_at-50p} {vdd} {fall_at+50p} 0
+ {back_at-50p} 0 {back_at+50p} {vdd})
rd0 d0_s d0 1k

* OTHER BITS
* They change half a cycle after the clock, as the benches drive the pins, and hold from
* 16 ns on so the last two cycles show the clock alone.
vdall dall_s 0 pwl(0 0 3.5n 0 3.6n {vdd} 8.5n {vdd} 8.6n 0 13.5n 0 13.6n {vdd})
rd1 dall_s d1 1k
rd2 dall_s d2 1k
rd3 dall_s d3 1k
rd4 dall_s d4 1k
rd5 dall_s d5 1k
rd6 dall_s d6 1k
rd7 dall_s d7 1k
rd8 dall_s d8 1k
rd9 dall_s d9 1k
rd10 dall_s d10 1k
rd11 dall_s d11 1k
rd12 dall_s d12 1k
rd13 dall_s d13 1k
rd14 dall_s d14 1k
rd15 dall_s d15 1k
rd16 dall_s d16 1k
rd17 dall_s d17 1k
rd18 dall_s d18 1k
rd19 dall_s d19 1k
rd20 dall_s d20 1k
rd21 dall_s d21 1k
rd22 dall_s d22 1k
rd23 dall_s d23 1k
rd24 dall_s d24 1k
rd25 dall_s d25 1k
rd26 dall_s d26 1k
rd27 dall_s d27 1k
rd28 dall_s d28 1k

* REGISTER
xdut ck d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 vdd_dut 0 input_register
* 20 fF on each Q, the most that any output drives.
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
cq16 q16 0 20f
cq17 q17 0 20f
cq18 q18 0 20f
cq19 q19 0 20f
cq20 q20 0 20f
cq21 q21 0 20f
cq22 q22 0 20f
cq23 q23 0 20f
cq24 q24 0 20f
cq25 q25 0 20f
cq26 q26 0 20f
cq27 q27 0 20f
cq28 q28 0 20f

* CLOCK PIN LOAD
* A spare flop on its own CK and CKB sources gives the clock charge that one bit draws.
vpck pck_s 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
vpckb pckb_s 0 pulse({vdd} 0 1n 100p 100p 2.4n 5n)
rpck pck_s pck 1k
rpckb pckb_s pckb 1k
xprobe d1 pck pckb pq vdd_dut 0 flop
cpq pq 0 20f

.control
set num_threads=1
let mid = vdd * 0.5

* NOMINAL RUN
save ck d0 q0 q1 dall_s vdut#branch vpck#branch vpckb#branch
tran 10p 27n
meas tran edge1 when v(ck)=$&mid rise=2
meas tran edge2 when v(ck)=$&mid rise=3
meas tran cq_rise trig v(ck) val=$&mid rise=2 targ v(q0) val=$&mid rise=1
meas tran cq_fall trig v(ck) val=$&mid rise=3 targ v(q0) val=$&mid fall=1 td=$&edge2
let clock_to_q_ns = max(cq_rise, cq_fall) * 1e9
let nominal_rise = cq_rise
let nominal_fall = cq_fall

* FALLING-EDGE RACE
* The other bits change just as CK falls, so Q1 must hold between a falling and the next
* rising edge.
let race_errors = 0
meas tran qa max v(q1) from=3.7n to=5.9n
meas tran qb min v(q1) from=3.7n to=5.9n
meas tran qc max v(q1) from=8.7n to=10.9n
meas tran qd min v(q1) from=8.7n to=10.9n
meas tran qe max v(q1) from=13.7n to=15.9n
meas tran qf min v(q1) from=13.7n to=15.9n
if qa - qb > mid
  let race_errors = race_errors + 1
end
if qc - qd > mid
  let race_errors = race_errors + 1
end
if qe - qf > mid
  let race_errors = race_errors + 1
end

* CLOCK LOAD AND ENERGY
* Charge into CK and CKB of the spare flop over one edge each, then the register's charge in
* a cycle while every bit toggles and over one in which none does.
meas tran charge_ck integ i(vpck) from=5.9n to=6.6n
meas tran charge_ckb integ i(vpckb) from=8.4n to=9.1n
let clock_load_ff = -(charge_ck + charge_ckb) / vdd * 1e15
meas tran charge_toggle integ i(vdut) from=5.9n to=15.9n
meas tran charge_quiet integ i(vdut) from=20.9n to=25.9n
let energy_pj = -charge_toggle / 2 * vdd * 1e12
let clock_pj = -charge_quiet * vdd * 1e12
print clock_to_q_ns race_errors clock_load_ff energy_pj clock_pj


* SWEEPS
* Each search halves the window between a passing and a failing offset of the D edge from
* the CK edge. A pass needs the right Q two nanoseconds after the edge and a clock-to-Q no
* more than 10 % over the nominal one.
set edge1 = "$&edge1"
set edge2 = "$&edge2"
set nominal_rise = "$&nominal_rise"
set nominal_fall = "$&nominal_fall"
setplot const
destroy all
save ck d0 q0

* SETUP, D RISING
setplot const
let good = 0.5e-9
let bad = -0.5e-9
repeat 8
  let offset = (good + bad) / 2
  let at = $edge1 - offset
  alterparam rise_at = $&at
  alterparam fall_at = 30n
  alterparam back_at = 40n
  reset
  tran 20p 14n
  meas tran qend find v(q0) at=$edge2
  let ok = 0
  if qend > mid
    meas tran tq when v(q0)=$&mid rise=1
    if tq - $edge1 <= 1.1 * $nominal_rise
      let ok = 1
    end
  end
  if ok
    let const.good = offset
  else
    let const.bad = offset
  end
  setplot const
  destroy all
end
let setup_rise = good * 1e9

* SETUP, D FALLING
setplot const
let good = 0.5e-9
let bad = -0.5e-9
repeat 8
  let offset = (good + bad) / 2
  let at = $edge2 - offset
  alterparam rise_at = 3.55n
  alterparam fall_at = $&at
  alterparam back_at = 40n
  reset
  tran 20p 14n
  meas tran qend find v(q0) at=13.5n
  let ok = 0
  if qend < mid
    meas tran tq when v(q0)=$&mid fall=1
    if tq - $edge2 <= 1.1 * $nominal_fall
      let ok = 1
    end
  end
  if ok
    let const.good = offset
  else
    let const.bad = offset
  end
  setplot const
  destroy all
end
let setup_fall = good * 1e9

* HOLD, Q RISING
setplot const
let good = 0.5e-9
let bad = -0.5e-9
repeat 8
  let offset = (good + bad) / 2
  let at = $edge1 + offset
  alterparam rise_at = 3.55n
  alterparam fall_at = $&at
  alterparam back_at = 40n
  reset
  tran 20p 14n
  meas tran qend find v(q0) at=$edge2
  let ok = 0
  if qend > mid
    meas tran tq when v(q0)=$&mid rise=1
    if tq - $edge1 <= 1.1 * $nominal_rise
      let ok = 1
    end
  end
  if ok
    let const.good = offset
  else
    let const.bad = offset
  end
  setplot const
  destroy all
end
let hold_rise = good * 1e9

* HOLD, Q FALLING
setplot const
let good = 0.5e-9
let bad = -0.5e-9
repeat 8
  let offset = (good + bad) / 2
  let at = $edge2 + offset
  alterparam rise_at = 3.55n
  alterparam fall_at = 8.55n
  alterparam back_at = $&at
  reset
  tran 20p 14n
  meas tran qend find v(q0) at=13.5n
  let ok = 0
  if qend < mid
    meas tran tq when v(q0)=$&mid fall=1
    if tq - $edge2 <= 1.1 * $nominal_fall
      let ok = 1
    end
  end
  if ok
    let const.good = offset
  else
    let const.bad = offset
  end
  setplot const
  destroy all
end
let hold_fall = good * 1e9

let setup_ns = max(setup_rise, setup_fall)
let hold_ns = max(hold_rise, hold_fall)

print setup_ns hold_ns setup_rise setup_fall hold_rise hold_fall
.endc
.end
