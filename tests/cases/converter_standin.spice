* Stand-in converter of ideal parts, for testing the converter bench and its post script
* Four stages of ideal switches and capacitors; each stage's clock is the one before it inverted DELAY later, and its
* phases keep a dead time of DEAD. The generator takes its clock from START, and RGEN draws the generator's current
* from VIN. Each switch cell inverts its control onto a gate net of its own, drive, which the bench records.
.subckt converter clk vin vout vss
Rgen vin vss RGEN
Cout vout vss COUT

* generator
Aclock [START] [clock_0] threshold
Adelay_1 clock_0 clock_1 stage
Adelay_2 clock_1 clock_2 stage
Adelay_3 clock_2 clock_3 stage

Alate_0 clock_0 late_0 dead
Aone_0 [clock_0 late_0] one_0 both
Atwo_0 [clock_0 late_0] two_0 neither
Aone_b_0 one_0 one_b_0 invert
Atwo_b_0 two_0 two_b_0 invert
Aout_0 [one_0 one_b_0 two_b_0] [phase1_0 phase1_b_0 phase2_b_0] level

Alate_1 clock_1 late_1 dead
Aone_1 [clock_1 late_1] one_1 both
Atwo_1 [clock_1 late_1] two_1 neither
Aone_b_1 one_1 one_b_1 invert
Atwo_b_1 two_1 two_b_1 invert
Aout_1 [one_1 one_b_1 two_b_1] [phase1_1 phase1_b_1 phase2_b_1] level

Alate_2 clock_2 late_2 dead
Aone_2 [clock_2 late_2] one_2 both
Atwo_2 [clock_2 late_2] two_2 neither
Aone_b_2 one_2 one_b_2 invert
Atwo_b_2 two_2 two_b_2 invert
Aout_2 [one_2 one_b_2 two_b_2] [phase1_2 phase1_b_2 phase2_b_2] level

Alate_3 clock_3 late_3 dead
Aone_3 [clock_3 late_3] one_3 both
Atwo_3 [clock_3 late_3] two_3 neither
Aone_b_3 one_3 one_b_3 invert
Atwo_b_3 two_3 two_b_3 invert
Aout_3 [one_3 one_b_3 two_b_3] [phase1_3 phase1_b_3 phase2_b_3] level

* stages
Xstage_0 vin vout vss phase1_0 phase1_b_0 phase2_b_0 converter_stage
Xstage_1 vin vout vss phase1_1 phase1_b_1 phase2_b_1 converter_stage
Xstage_2 vin vout vss phase1_2 phase1_b_2 phase2_b_2 converter_stage
Xstage_3 vin vout vss phase1_3 phase1_b_3 phase2_b_3 converter_stage

.model threshold adc_bridge(in_low=0.899 in_high=0.901 rise_delay=1p fall_delay=1p)
.model stage d_inverter(rise_delay=DELAY fall_delay=DELAY)
.model dead d_buffer(rise_delay=DEAD fall_delay=DEAD)
.model both d_and(rise_delay=1p fall_delay=1p)
.model neither d_nor(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n)
.ends

* a stage: input and bottom_out on in phase 1, top_out and ground in phase 2
.subckt converter_stage vin vout vss phase1 phase1_b phase2_b
Xinput vin flying_top phase1 vin vss standin_input
Xbottom_out flying_bottom vout phase1_b vin vss standin_bottom_out
Xtop_out flying_top vout phase2_b vin vss standin_top_out
Xground flying_bottom vss phase2_b vin vss standin_ground
Cflying flying_top flying_bottom CFLY
Cbottom flying_bottom vss CBOTTOM
Ctop flying_top vss 1f
.ends

* Switch cells: drive is VDD less the control, and the switch closes while drive is under half of VIN (input) or
* over it (the other three).
.subckt standin_input a b on vdd vss
Edrive drive vss vdd on 1
Sswitch a b vss drive input
.model input sw(vt=-0.9 vh=0 ron=RINPUT roff=1e12)
.ends

.subckt standin_bottom_out a b off vdd vss
Edrive drive vss vdd off 1
Sswitch a b drive vss bottom_out
.model bottom_out sw(vt=0.9 vh=0 ron=RBOTTOM_OUT roff=1e12)
.ends

.subckt standin_top_out a b off vdd vss
Edrive drive vss vdd off 1
Sswitch a b drive vss top_out
.model top_out sw(vt=0.9 vh=0 ron=RTOP_OUT roff=1e12)
.ends

.subckt standin_ground a b off vdd vss
Edrive drive vss vdd off 1
Sswitch a b drive vss ground
.model ground sw(vt=0.9 vh=0 ron=RGROUND roff=1e12)
.ends
