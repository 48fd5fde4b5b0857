* Stand-in comparator with a known offset, known delays and a known supply current, for testing the bench's measurements
* An overdrive of more than 5 mV takes the faster flip-flop, so the regeneration time constant is known too.
.subckt comparator inp inn clk q qb vdd vss
Bsense sense 0 V = (v(inp) - v(inn) > OFFSET) ? 1.8 : 0
Blarge large 0 V = (abs(v(inp) - v(inn) - OFFSET) > 0.005) ? 1.8 : 0
Asense [sense clk large] [digital_sense digital_clock digital_large] threshold
.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
Aslow digital_sense CLOCKED null null slow_q slow_qb slow
.model slow d_dff(clk_delay=CLOCK_DELAY rise_delay=RISE_DELAY fall_delay=FALL_DELAY)
Afast digital_sense CLOCKED null null fast_q fast_qb fast
.model fast d_dff(clk_delay=FAST_DELAY rise_delay=RISE_DELAY fall_delay=FALL_DELAY)
Asmall digital_large digital_small invert
Apick_slow [slow_q digital_small] picked_slow pick
Apick_fast [fast_q digital_large] picked_fast pick
Ajoin [picked_slow picked_fast] digital_q join
Acomplement digital_q digital_qb invert
.model pick d_and(rise_delay=1p fall_delay=1p)
.model join d_or(rise_delay=1p fall_delay=1p)
Aout [digital_q digital_qb] [q qb] level
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
Ainvert digital_clock inverted_clock invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
Bholding vdd vss I = (v(clk) > 0.9) ? CURRENT : 0
.ends
