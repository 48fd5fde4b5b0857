* Stand-in comparator with a known offset and known delays, for testing the bench's measurements
.subckt comparator inp inn clk q qb vdd vss
Bsense sense 0 V = (v(inp) - v(inn) > OFFSET) ? 1.8 : 0
Asense [sense clk] [digital_sense digital_clock] threshold
.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
Aflop digital_sense CLOCKED null null digital_q digital_qb flop
.model flop d_dff(clk_delay=CLOCK_DELAY rise_delay=RISE_DELAY fall_delay=FALL_DELAY)
Aout [digital_q digital_qb] [q qb] level
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
Ainvert digital_clock inverted_clock invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
Bholding vdd vss I = (v(clk) > 0.9) ? CURRENT : 0
.ends
