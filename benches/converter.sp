* Converter bench: start-up from 0 V with VIN applied at a 100 uA load, then VOUT, ripple and efficiency in steady state
.param vdd=1.8
.include ../build/spice/converter.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* VIN and the load current rise together 10 ns into the run, from an operating point with every node at 0 V.
VIN vin 0 PWL(0 0 10n 0 11n {vdd})
VSS vss 0 0
ILOAD vout vss PWL(0 0 10n 0 11n 100u)

* The converter's only drive: a 20 MHz digital clock through a dac bridge on CLK. The phases and their gate
* drive come from the converter's own generator on VIN.
aclock control clock_digital clock
VCONTROL control 0 0
.model clock d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
abridge [clock_digital] [clk] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

XDUT clk vin vout vss converter

.option trtol=1
* At ngspice's default reltol of 1e-3, VOUT's own tolerance is about 0.9 mV, a sixth of its ripple: the ripple read
* 17 % high against reltol 1e-4 and a 5 ns step limit at tt_27 (the converter's notes, "Settings").
.option reltol=1e-4
.option klu

.control
* step limit and length
* 35 periods after VIN is applied, so that a start-up of up to 1 us is seen before the window;
* benches/converter_post.py takes start-up from the whole record and the steady-state figures from the last 15.
set step_limit = 50n
set stop = 1760n
* the load source's current, for the record
save all @iload[current]
tran 0.1n $stop 0 $step_limit

* record for benches/converter_post.py
let iin = -i(vin)
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata converter_record.txt v(clk) v(vin) v(vout) iin v(xdut.xstage_0.xinput.drive) v(xdut.xstage_0.xtop_out.drive) v(xdut.xstage_0.xbottom_out.drive) v(xdut.xstage_0.xground.drive) v(xdut.xstage_1.xinput.drive) v(xdut.xstage_1.xtop_out.drive) v(xdut.xstage_1.xbottom_out.drive) v(xdut.xstage_1.xground.drive) v(xdut.xstage_2.xinput.drive) v(xdut.xstage_2.xtop_out.drive) v(xdut.xstage_2.xbottom_out.drive) v(xdut.xstage_2.xground.drive) v(xdut.xstage_3.xinput.drive) v(xdut.xstage_3.xtop_out.drive) v(xdut.xstage_3.xbottom_out.drive) v(xdut.xstage_3.xground.drive) @iload[current]

rusage totalcputime
rusage tranpoints
.endc
.end
