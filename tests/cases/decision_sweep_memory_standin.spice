* Stand-in comparator whose trip point moves with its last decision: LEAN below TRIP after a high decision and LEAN
* above it after a low one
.subckt comparator inp inn clk q qb vdd vss
Bsense sense 0 V = (v(inp) - v(inn) > TRIP + (v(q) > 0.9 ? -(LEAN) : (LEAN))) ? 1.8 : 0
Asense [sense clk] [digital_sense digital_clock] threshold
.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
Alatch digital_sense digital_clock null null digital_q digital_qb latch
.model latch d_dff(clk_delay=1n rise_delay=1n fall_delay=1n)
Aout [digital_q digital_qb] [q qb] level
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.ends
