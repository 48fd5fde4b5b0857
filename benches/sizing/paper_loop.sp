* The paper's second-order passive loop with an ideal clocked comparator, a VIN ramp and its output filter
.param vdd=5
.param rin=50k rfb=50k c1=10p r2=1meg c2=10p
.param fclk=10meg
.param tramp=10m tstop=10m
.param vin_start=0 vin_end={vdd}
.param filter_hz=16k filter_q=0.33

* The rising edges of CLK fall half a period after each multiple of the period, so the samples that
* .option interp takes at those multiples sit half a period from every rising edge. The falling edges
* land on the samples, which is harmless because the flip-flop takes only rising edges.
.option trtol=1 interp

VVDD vdd 0 {vdd}
VVCM vcm 0 {vdd/2}
VVIN vin 0 pwl(0 {vin_start} {tramp} {vin_end})
VCLK clk 0 pulse(0 {vdd} {0.5/fclk} 1p 1p {0.5/fclk-1p} {1/fclk})

* loop
RIN vin x {rin}
RFB feedback x {rfb}
C1 x 0 {c1}
R2 x y {r2}
C2 y 0 {c2}

* ideal comparator
* The clock reaches the flip-flop 1 ps after the edge and the decision leaves it 1 ps later, so the
* feedback starts its 1 ns ramp 2 ps after the edge.
ACLOCK [clk] [clock] clock_bridge
ACOMPARE [%vd(y vcm)] [above] compare_bridge
ADECIDE above clock null null decision below decision_flop
AFEEDBACK [below] [feedback] rail_bridge
ADOUT [decision] [dout] rail_bridge

.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model compare_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model decision_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model rail_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* output filter, w0^2 / (s^2 + s w0 / Q + w0^2)
XFILTER dout filtered lowpass
.subckt lowpass in out
AFILTER in out filter
.model filter s_xfer(num_coeff=[1] den_coeff=[1 {1/filter_q} 1] denormalized_freq={2*3.141592653589793*filter_hz})
.ends

.ic v(x)={vdd/2} v(y)={vdd/2}
.tran {1/fclk} {tstop} uic

.control
save dout filtered
run
set wr_singlescale
set wr_vecnames
wrdata paper_loop.txt dout filtered
rusage
.endc
.end
