* Supply bench: mean current from VDD at mid-scale input over 256 whole clock periods
.param vdd=1.8
.include ../build/spice/modulator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {vdd/2}

* CLK rises 35 ns into each period, 10 ns later than in the comparator bench, so that the window
* starts and ends at whole periods 10 ns before a falling edge, where CLK and FEEDBACK are still.
VCLK clk 0 PULSE(0 {vdd} 35n 100p 100p 24.9n 50n)

XDUT vin clk dout vcm vdd vss modulator

.ic v(xdut.x)={vdd/2} v(xdut.y)={vdd/2} v(vcm)={vdd/2}
.option trtol=1
.option klu
* The first Newton attempt at the operating point overflows the xhigh_po body expression (an error that voids
* the run), so the operating point starts from gmin stepping.
.option noopiter

.control
* step limit and window
* The window is 256 whole periods after 44 periods of settling, 300 periods in all.
set step_limit = 50n
set window_start = 2.2u
set window_stop = 15u

save i(vdd) v(vdd) v(clk) v(dout) v(xdut.feedback)
tran 0.1n $window_stop 0 $step_limit

* supply current over the window
meas tran supply_average avg i(vdd) from=$window_start to=$window_stop
let idd_ua = -supply_average * 1e6
print idd_ua

* record of the window for benches/supply_edges.py
set transient = $curplot
let first = floor(mean(time lt $window_start) * length(time) + 0.5)
let last = length(time) - 1
let window_time = time[$&first,$&last]
let window_clk = v(clk)[$&first,$&last]
let window_feedback = v(xdut.feedback)[$&first,$&last]
let window_dout = v(dout)[$&first,$&last]
let window_vdd = v(vdd)[$&first,$&last]
setplot new
let time = {$transient}.window_time
let clk = {$transient}.window_clk
let feedback = {$transient}.window_feedback
let dout = {$transient}.window_dout
let vdd = {$transient}.window_vdd
setscale time
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata supply_window.txt clk feedback dout vdd

rusage totalcputime
rusage tranpoints
.endc
.end
