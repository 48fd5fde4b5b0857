* Comparator bench: trip point, resolve time for 1 mV past it, regeneration time constant
.param vdd=1.8
.param trip=0 first=-0.1 second=0.1 far=0.1 near=0.001 tenfold=0.01
.include ../build/spice/comparator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
VINN inn 0 {vdd/2}

* The bisection holds first and second for a whole run; the sequence run walks them through
* far, near, far and tenfold steps about the trip point, changing only while the clock is low.
VINP inp 0 PWL(0 {vdd/2+trip+first} 55n {vdd/2+trip+first} 56n {vdd/2+trip+second}
+ 105n {vdd/2+trip+second} 106n {vdd/2+trip+far} 155n {vdd/2+trip+far} 156n {vdd/2+trip-near}
+ 205n {vdd/2+trip-near} 206n {vdd/2+trip-far} 255n {vdd/2+trip-far} 256n {vdd/2+trip+tenfold}
+ 305n {vdd/2+trip+tenfold} 306n {vdd/2+trip+far} 355n {vdd/2+trip+far} 356n {vdd/2+trip-tenfold})

XDUT inp inn clk q qb vdd vss comparator

* retimer's DECISION input on Q, on a supply of their own so that i(vdd) is the comparator's
* Each drain sits on its source. Q moves while CLK is high, when the retimer's stack nodes are cut off from
* the held node, and this way the gate charge came within 1 % of the retimer's own at tt_27.
VLOAD load 0 {vdd}
XDATAP load q load load sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XDATAN vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.option klu

.control
setplot const

* step limits and bisection length
* Nearly every step of the sequence run is taken at the step limit, so the limit sets its accuracy.
* At tt_27, ss_125 and ss_m40, 50 ps and 14 steps kept every figure within 0.3 % of 10 ps and 16 steps,
* and 12 steps moved tau by 1.1 %.
set decision_step = 50p
set sequence_step = 50p
let bisection_steps = 14
let far = 0.1
let near = 0.001
let tenfold = 0.01
let low = -far
let high = far

* supply and the ends of the bisection
alterparam first = $&low
alterparam second = $&low
reset
tran $decision_step 50n 0 $decision_step
meas tran rail find v(vdd) at=1n
meas tran decision find v(q) at=45n
set rail_text = "$&rail"
set below_text = "$&decision"
alterparam first = $&high
alterparam second = $&high
reset
tran $decision_step 50n 0 $decision_step
meas tran decision find v(q) at=45n
set above_text = "$&decision"
setplot const
destroy all
let supply = $rail_text
if $below_text > supply / 2
  echo "Error: the comparator decides high 100 mV below its input common mode"
  quit 1
end
if $above_text < supply / 2
  echo "Error: the comparator decides low 100 mV above its input common mode"
  quit 1
end

* trip point by bisection
let steps = 0
while steps < bisection_steps
  let middle = (low + high) / 2
  alterparam first = $&middle
  alterparam second = $&middle
  reset
  tran $decision_step 50n 0 $decision_step
  meas tran decision find v(q) at=45n
  set decision_text = "$&decision"
  setplot const
  destroy all
  if $decision_text > supply / 2
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end
* cost so far, from the start of the run
rusage totalcputime
let trip_point = (low + high) / 2
let offset_mv = trip_point * 1000
print offset_mv

* sequence about the trip point
let below = -far
let half = supply / 2
let top = 0.9 * supply
let bottom = 0.1 * supply
alterparam trip = $&trip_point
alterparam first = $&below
alterparam second = $&near
alterparam far = $&far
alterparam near = $&near
alterparam tenfold = $&tenfold
reset
tran $sequence_step 400n 0 $sequence_step

* resolve times
meas tran rise_near trig v(clk) val=$&half rise=2 targ v(q) val=$&top td=60n rise=1
meas tran fall_near trig v(clk) val=$&half rise=4 targ v(q) val=$&bottom td=160n fall=1
meas tran rise_tenfold trig v(clk) val=$&half rise=6 targ v(q) val=$&top td=260n rise=1
meas tran fall_tenfold trig v(clk) val=$&half rise=8 targ v(q) val=$&bottom td=360n fall=1

let resolve_rise_ns = rise_near * 1e9
let resolve_fall_ns = fall_near * 1e9
let resolve_ns = resolve_rise_ns
print resolve_ns
let resolve_ns = resolve_fall_ns
print resolve_ns
print resolve_rise_ns resolve_fall_ns

* supply current over the sequence, and while holding a decision
meas tran supply_average avg i(vdd) from=25n to=400n
meas tran supply_holding avg i(vdd) from=40n to=49n
let idd_ua = -supply_average * 1e6
let holding_ua = -supply_holding * 1e6
print idd_ua holding_ua

* regeneration time constant from 1 mV against 10 mV
let tau_ps = (rise_near - rise_tenfold) / ln(10) * 1e12
print tau_ps
let tau_ps = (fall_near - fall_tenfold) / ln(10) * 1e12
print tau_ps

* cost of the whole run
rusage totalcputime
rusage tranpoints
.endc
.end
