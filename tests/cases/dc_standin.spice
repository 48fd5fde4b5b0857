* Stand-in modulator whose DOUT density is a known function of VIN, for testing the gain and linearity benches
* An ideal second-order loop: u = 0.5 + GAIN ((VIN + OFFSET) / VDD - 0.5) plus a bow of BOW at mid-scale.
.subckt modulator vin clk dout vcm vdd vss
Rtop vdd vcm 1meg
Rbottom vcm vss 1meg
Cvcm vcm vss 2p

* input and feedback, from -1 to 1
Binput input vss V = 2 * (0.5 + GAIN * ((v(vin) + OFFSET) / v(vdd) - 0.5)
+ + BOW * (1 - ((v(vin) / v(vdd) - 0.5) / 0.4)^2)) - 1
Bfeedback feedback vss V = 2 * v(dout) / v(vdd) - 1

* integrators about VDD/2, one unit a volt
* Each current is 1 pF over the 50 ns period, so that a unit of input moves its integrator by a unit a period.
Bfirst vss x I = 20u * (v(input) - v(feedback))
C1 x vss 1p
Bsecond vss y I = 20u * (v(x) - v(vdd) / 2 - 1.5 * v(feedback))
C2 y vss 1p

* quantizer at the falling edge of CLK
Bsign sign vss V = v(y) - v(vdd) / 2
Asign [sign] [digital_sign] sign
Aclock [clk] [digital_clock] threshold
Ainvert digital_clock falling_clock invert
Aretime digital_sign falling_clock null null digital_dout null retime
Aout [digital_dout] [dout] level
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model retime d_dff(clk_delay=1p rise_delay=1n fall_delay=1n ic=0)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
.ends
