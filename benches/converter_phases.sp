* Converter phases in XSPICE digital models: the non-overlapping clocks of four stages, each inverting the one before
.param vdd=1.8
.param stage_delay=6.25n
.param inverter_delay=50p
.param nor_delay=80p
.param bridge_edge=0.3n

VIN vin 0 {vdd}

* 20 MHz clock
aclock control clock_0 clock
VCONTROL control 0 0
.model clock d_osc(cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* stage clocks: each delay stage inverts the clock before it, an eighth of a period later
adelay_1 clock_0 clock_1 delay
adelay_2 clock_1 clock_2 delay
adelay_3 clock_2 clock_3 delay
.model delay d_inverter(rise_delay={stage_delay} fall_delay={stage_delay})

* The non-overlap logic of the transistor slice. An unknown level reaches the analog nets at mid-rail, where
* the record shows it, so the bridge's undefined level is set there on purpose.
.subckt phase_stage clock phase1 phase1_b phase2_b
aclock_invert clock clock_b inverter
aphase1_gate [clock_b phase2_delayed] phase1_digital nor
aphase2_gate [clock phase1_delayed] phase2 nor
aphase1_invert phase1_digital phase1_b_digital inverter
aphase1_delay phase1_b_digital phase1_delayed inverter
aphase2_invert phase2 phase2_b_digital inverter
aphase2_delay phase2_b_digital phase2_delayed inverter
abridge [phase1_digital phase1_b_digital phase2_b_digital] [phase1 phase1_b phase2_b] bridge
.ends

.model inverter d_inverter(rise_delay={inverter_delay} fall_delay={inverter_delay})
.model nor d_nor(rise_delay={nor_delay} fall_delay={nor_delay})
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={bridge_edge} t_fall={bridge_edge})

Xstage_0 clock_0 phase1_0 phase1_b_0 phase2_b_0 phase_stage
Xstage_1 clock_1 phase1_1 phase1_b_1 phase2_b_1 phase_stage
Xstage_2 clock_2 phase1_2 phase1_b_2 phase2_b_2 phase_stage
Xstage_3 clock_3 phase1_3 phase1_b_3 phase2_b_3 phase_stage

.option trtol=1

.control
* ten periods
tran 0.1n 500n 0 50n

* record of the twelve phases
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata converter_phases_record.txt v(vin) v(phase1_0) v(phase1_b_0) v(phase2_b_0) v(phase1_1) v(phase1_b_1) v(phase2_b_1) v(phase1_2) v(phase1_b_2) v(phase2_b_2) v(phase1_3) v(phase1_b_3) v(phase2_b_3)

* every digital phase and stage clock, to show that none is ever unknown
eprvcd clock_0 clock_1 clock_2 clock_3 xstage_0.phase1_digital xstage_0.phase1_b_digital xstage_0.phase2_b_digital xstage_1.phase1_digital xstage_1.phase1_b_digital xstage_1.phase2_b_digital xstage_2.phase1_digital xstage_2.phase1_b_digital xstage_2.phase2_b_digital xstage_3.phase1_digital xstage_3.phase1_b_digital xstage_3.phase2_b_digital > converter_phases.vcd
.endc
.end
