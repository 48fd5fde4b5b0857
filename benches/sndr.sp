* SNDR record: a -6 dBFS sine from power-on, the sinc3 decimator in d_cosim, its words and the bitstream
.param vdd=1.8
.param phase_deg=0
.param tone_hz=4882.8125
.include ../build/spice/modulator.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 {vdd}
VSS vss 0 0

* -6 dBFS at fs / (128 x 32), so one cycle spans the 32 words after the 8 warm-up words
VIN vin 0 SIN({vdd/2} {vdd/4} {tone_hz} 0 0 {phase_deg})

* CLK rises 35 ns into each period. The first rising edge comes before any decision has reached DOUT, so the
* decimator is held in reset over it, and its first bit is DOUT at the second rising edge.
VCLK clk 0 PULSE(0 {vdd} 35n 100p 100p 24.9n 50n)
VRESET reset 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)

XDUT vin clk dout vcm vdd vss modulator

* decimator
* Verilator's build orders the outputs by width, so STROBE comes before the word's 22 bits, most significant
* first.
abridge [clk reset dout] [clk_digital reset_digital dout_digital] bridge
.model bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
adecimator [clk_digital reset_digital dout_digital]
+ [strobe word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+ word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] decimator
.model decimator d_cosim simulation="$ROOT/build/cosim/sinc3.so"

* power-on
.ic v(xdut.x)=0 v(xdut.y)=0 v(vcm)=0
.option trtol=1
.option klu
* The first Newton attempt at the operating point overflows the xhigh_po body expression (an error that voids
* the run), so the operating point starts from gmin stepping.
.option noopiter

.control
* step limit and length
* 40 words of 128 periods after the reset end 10 ns after the last of their 5,120 rising edges.
set step_limit = 50n
set stop = 256.045u

save v(clk) v(dout) v(reset) v(vdd)
tran 0.1n $stop 0 $step_limit

* records for the post script
set wr_singlescale
set wr_vecnames
wrdata sndr_record.txt v(clk) v(dout) v(reset) v(vdd)
eprvcd strobe word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 > sndr_words.vcd

rusage all
.endc
.end
