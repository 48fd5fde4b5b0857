* Stand-in modulator with a known supply current and known feedback delays, for testing the supply bench
* FEEDBACK toggles after every falling edge of CLK, through the early flip-flop until STEP_TIME and the late one after it.
.subckt modulator vin clk dout vcm vdd vss
Rload vdd vss LOAD
Iclocked vdd vss PULSE(0 CURRENT 36n 0.5n 0.5n 9.5n 50n)
Rtop vdd vcm 1meg
Rbottom vcm vss 1meg
Cvcm vcm vss 2p

* loop nets
Rin vin x 200k
Rfb feedback x 200k
C1 x vss 2.5p
R2 x y 1meg
C2 y vss 10p

* feedback and DOUT
Aclock [clk] [digital_clock] threshold
Ainvert digital_clock falling_clock invert
Aearly early_qb falling_clock null null early_q early_qb early
Alate late_qb falling_clock null null late_q late_qb late
.model early d_dff(clk_delay=1p rise_delay=EARLY_RISE fall_delay=EARLY_FALL ic=0)
.model late d_dff(clk_delay=1p rise_delay=LATE_RISE fall_delay=LATE_FALL ic=0)
Vselect select vss PULSE(0 1.8 STEP_TIME 1n 1n 1 2)
Aselect [select] [late_chosen] threshold
Aearly_chosen late_chosen early_chosen invert
Aearly_part [early_q early_chosen] early_part both
Alate_part [late_q late_chosen] late_part both
Ajoin [early_part late_part] digital_feedback either
Acomplement digital_feedback digital_dout invert
Aout [digital_feedback digital_dout] [feedback dout] level
.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
.ends
