* Sine record: a -6 dBFS sine from power-on, DOUT and CLK for the short form's 40 words
.param vdd=1.8
.param phase_deg=0
.include ../build/spice/modulator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 {vdd}
VSS vss 0 0

* -6 dBFS at fs / (128 x 32), so one cycle spans the 32 words after the 8 warm-up words
VIN vin 0 SIN({vdd/2} {vdd/4} 4882.8125 0 0 {phase_deg})

* CLK rises 35 ns into each period, as in the supply bench; a bit is DOUT at a rising edge. The first rising
* edge comes before any decision has reached DOUT, so its bit is dropped.
VCLK clk 0 PULSE(0 {vdd} 35n 100p 100p 24.9n 50n)

XDUT vin clk dout vcm vdd vss modulator

* power-on
.ic v(xdut.x)=0 v(xdut.y)=0 v(vcm)=0
.option trtol=1
.option klu
* The first Newton attempt at the operating point overflows the xhigh_po body expression (an error that voids
* the run), so the operating point starts from gmin stepping.
.option noopiter

.control
* step limit and length
* 40 words of 128 periods after the first rising edge end 10 ns after the last of their 5,120 rising edges.
set step_limit = 50n
set stop = 256.045u

save v(clk) v(dout)
tran 0.1n $stop 0 $step_limit

* record for the post script
set wr_singlescale
set wr_vecnames
wrdata sine_record.txt v(clk) v(dout)

rusage all
.endc
.end
