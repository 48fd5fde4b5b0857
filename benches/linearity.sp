* Linearity bench: filtered DC levels at five inputs from 10 % to 90 % of VDD, against their best-fit line
.param vdd=1.8
.param fraction=0.10
.include ../build/spice/modulator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 {vdd}
VSS vss 0 0
VIN vin 0 {fraction*vdd}

* CLK rises 35 ns into each period, as in the supply and sine benches; a bit is DOUT at a rising edge. The first
* rising edge comes before any decision has reached DOUT, so its bit is dropped.
VCLK clk 0 PULSE(0 {vdd} 35n 100p 100p 24.9n 50n)

XDUT vin clk dout vcm vdd vss modulator

.ic v(xdut.x)={vdd/2} v(xdut.y)={vdd/2} v(vcm)={vdd/2}
.option trtol=1
.option klu
* The first Newton attempt at the operating point overflows the xhigh_po body expression (an error that voids
* the run), so the operating point starts from gmin stepping.
.option noopiter

.control
* step limit and length
* The CI window of the values file: no settling, a sinc3 of 128 over 382 periods. The run ends 10 ns after its
* 383rd rising edge, the first of which is dropped.
set step_limit = 50n
set stop = 19.145u
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(vin) v(vdd)

* 10 % of VDD
tran 0.1n $stop 0 $step_limit
wrdata dc_record_1.txt v(clk) v(dout) v(vin) v(vdd)

* 25 % of VDD, again from VDD/2
alterparam fraction=0.25
reset
tran 0.1n $stop 0 $step_limit
wrdata dc_record_2.txt v(clk) v(dout) v(vin) v(vdd)

* 50 % of VDD, again from VDD/2
alterparam fraction=0.50
reset
tran 0.1n $stop 0 $step_limit
wrdata dc_record_3.txt v(clk) v(dout) v(vin) v(vdd)

* 75 % of VDD, again from VDD/2
alterparam fraction=0.75
reset
tran 0.1n $stop 0 $step_limit
wrdata dc_record_4.txt v(clk) v(dout) v(vin) v(vdd)

* 90 % of VDD, again from VDD/2
alterparam fraction=0.90
reset
tran 0.1n $stop 0 $step_limit
wrdata dc_record_5.txt v(clk) v(dout) v(vin) v(vdd)

rusage all
.endc
.end
