Converter
=========

The converter is a 2:1 series-parallel switched-capacitor step-down stage that takes the 1.8 V supply on VIN and
gives about 0.86 V on VOUT at a 100 uA load. Each of its four stages has a flying capacitor of 10 pF. In phase 1 a
stage's flying capacitor sits between VIN and VOUT, and in phase 2 between VOUT and VSS, so that it settles at
VIN/2 and carries charge from VIN to VOUT twice per period. The four stages change phase an eighth of a period
apart (0, 6.25, 12.5 and 18.75 ns at 20 MHz), so one of them refreshes VOUT every 6.25 ns, and 20 pF at VOUT hold
it between refreshes. Every switch, gate inverter and the phase generator run from VIN, and the only drive from
outside is the 20 MHz clock on CLK.

Every part is drawn by our own code from the primitives: poise_sigma/blocks/converter.py for the stages and the
top cell, and poise_sigma/blocks/phases.py for the phase generator.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - 20 MHz clock, 0 V to VIN; each stage changes phase on both edges of its own delayed copy
   * - VIN
     - supply
     - 1.8 V; the power input, and the supply of the switches' gate inverters and of the phase generator
   * - VOUT
     - output
     - VIN/2 less the output drop: 0.854 V at 100 uA and 0.813 V at 200 uA at tt_27
   * - VSS
     - supply
     - ground and substrate

The top cell also labels the generator's outputs (phase1_K, phase1_b_K and phase2_b_K for stage K = 0 to 3), the
clock of each slice (clock_0 to clock_3) and the bias nets (bias_n, bias_p), so that they can be probed on the
extracted netlist. The bench itself probes the switches' gates inside the stages.

Stages
------

Each stage holds four switch cells of the switch primitive, each with its own gate inverter on VIN (doc/switch.rst),
and a 4 x 4 MiM array of 17.5 um units for the flying capacitor. The array's top plate is the flying capacitor's
upper node (flying_top) and its met3 bottom plate the lower node (flying_bottom). Both nodes swing by VIN/2 every
period, so the bottom plate's capacitance to the substrate costs the same wherever it is put.

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - Closed in
     - Control
     - Device
   * - input
     - VIN and flying_top
     - phase 1
     - ON = phase1_K
     - pfet_01v8, 2 fingers of 2.5 / 0.15 um
   * - bottom_out
     - flying_bottom and VOUT
     - phase 1
     - OFF = phase1_b_K
     - nfet_01v8_lvt, 2 fingers of 2.5 / 0.15 um
   * - top_out
     - flying_top and VOUT
     - phase 2
     - OFF = phase2_b_K
     - nfet_01v8_lvt, 2 fingers of 2.5 / 0.15 um
   * - ground
     - flying_bottom and VSS
     - phase 2
     - OFF = phase2_b_K
     - nfet_01v8, 1 finger of 1 / 0.15 um

The input switch has its source at VIN and the ground switch at VSS, so both see the full 1.8 V of drive. The two
switches at VOUT sit at mid-rail with 0.9 V of drive and their source 0.9 V above the substrate, where
nfet_01v8_lvt conducts about 2.6 times as well as nfet_01v8 and a PMOS adds gate charge for little conductance.
Every gate inverter has the primitive's 0.42 / 0.15 um NMOS and 0.84 / 0.15 um PMOS.

The switches are small on purpose. Four stages of 10 pF at 20 MHz give a slow-switching output resistance of
1/(4 C f) = 312 Ohm, with C the four flying capacitors together, and the switches add to it only where a stage's RC is not short against its phase. Wider
switches lower the output resistance a little and cost gate drive in every period. The sizing bench below drives
the stages from the XSPICE model of the phases and swept every switch from half to twice these sizes at ss_m40,
tt_27 and ff_125 (doc/converter/sizing.rst).

Phase generator
---------------

The generator is four slices in a chain, one above each stage, all supplied from VIN.

.. list-table::
   :header-rows: 1

   * - Slice
     - Holds
     - Gives
   * - phase_first
     - the bias, a two-inverter buffer on CLK, a non-overlap latch
     - clock_0, in phase with CLK, and the phases of stage 0
   * - phase_delayed (three times)
     - a delay stage from the previous slice's clock, a non-overlap latch
     - clock_K, the inverse of clock_(K-1) one stage delay later, and the phases of stage K

The non-overlap latch is a pair of NOR gates. PHASE1 is NOR(clock_b, phase2_delayed) and phase2 is NOR(clock,
phase1_delayed), where each delayed copy is taken two inverters after its phase. The first of those inverters
gives PHASE1_B or PHASE2_B. A phase can rise only after the other one has fallen and its copy has followed, so the
two phases of a stage never overlap at the latch. The switch cells' own inverters come after it. At their gates the
two switches of each plate are apart by 1.1 ns at ff_125 and 2.2 ns at ss_m40 (Results).

Each delay stage inverts, so stage 1 enters phase 2 one stage delay after stage 0 enters phase 1, stage 2 enters
phase 1 a delay later, and so on. The stages still change phase every eighth of a period, which is all the
interleaving needs. A stage is a starved inverter whose pull-down and pull-up currents are mirrored from the bias
(16 branches of about 0.5 uA), a restoring inverter of 1 um long devices, and a logic inverter that drives the clock
to the next slice and the latch. The starved inverter ramps the slow node, which carries about 18 fF of wiring in
the layout. Once the restoring inverter starts to switch, a feedback pair pulls the slow node the rest of the way.
That pair is enabled by the stage's own input, so it never fights the next ramp. Without it, the inverter after the
slow node conducts from rail to rail for several nanoseconds on every edge. The restoring inverter's PMOS is four
times as wide as its NMOS, so that it switches near VIN/2 and both clock edges see about the same delay.

The bias is one long PMOS (0.42 / 20 um) with its gate at VSS into an NMOS diode, and an NMOS mirror into a PMOS
diode for the pull-ups, about 1.1 uA in all. The mirror devices are 1 um long, so that the bias charges the starving
gates of the three stages soon after power-up. In an early version with 4 um mirrors the delay line stood still for
the first 700 ns, while only stage 0 switched and VOUT waited near 0.78 V.

The stage delay is set by the slow node's capacitance after extraction, which the schematic does not have. On the
extracted converter a stage takes 5.1 to 8.1 ns over the corners (Results), and on the schematic 1.1 to 1.5 ns, so
the schematic's stages change phase almost together and its ripple at tt_27 is 18.0 mV against 5.8 mV after
extraction. A load capacitor of its own on the slow node would make the two agree better, at the price of its
charge in every period; the converter does without it and is judged, as signoff judges it, after extraction. The
delay line needs no lock to the clock, because each stage's RC spreads its refresh of VOUT over the phase. In the
sizing bench below, the ripple at tt_27 is 2.3 mV at a stage delay of 6.25 ns and at most 7.8 mV from 4.5 to
12.5 ns, and 22.5 mV with the four stages in phase.

Layout
------

.. image:: converter/layout.png

The converter is 563.1 by 150.4 um, 84,719 um2, most of it MiM. It stands in four columns,
each with a slice of the generator above its stage, and the 4 x 8 output array to their right, all inside one
substrate ring. Each slice is drawn like the comparator and the retimer (route.two_rows): an NMOS row, a channel of
met3 trunks, and a PMOS row in an n-well ring, inside a substrate ring of its own, with its ports brought out on
met4. A stage holds its four switch cells in a row inside a substrate ring, a channel of trunks below them and the
flying array below the channel, whose met3 sheet is the bottom plate. Between the slices and the stages run VSS,
VOUT and VIN as 2 um straps and the three phase tracks of the columns, kept 1.6 um from their neighbours; above the
slices run the clock chain and the two bias lines. The sub-cells phase_first, phase_delayed and converter_stage are
cells of signoff/converter.toml too, so each passes drc, lvs and pex alone, and the project's ring check holds
every ring of the four cells (``make rings``).

Bench
-----

benches/converter.sp runs the extracted converter from an operating point at 0 V. VIN and the 100 uA load rise
together 10 ns into the run, and the only other source is the 20 MHz clock, an XSPICE d_osc through a dac bridge on
CLK. The run lasts 35 periods after VIN is applied, so that a start-up of up to 1 us is seen before the window, and
records CLK, VIN, VOUT, the current drawn from VIN, the sixteen switches' gates and the load current.
benches/converter_post.py then prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - startup_ns
     - from VIN passing 1 % of its final value until VOUT first reaches 0.8/1.8 of VIN (0.8 V at the corners'
       1.8 V); a record in which it never does is refused, so the row fails
   * - vout_v, ripple_mv
     - VOUT's mean and its peak to peak over the last 15 periods
   * - vout_per_vin
     - VOUT's mean over VIN, which the crossing study judges at 0.8/1.8 where VIN is not 1.8 V
   * - efficiency_pct
     - mean output power (VOUT times the load's recorded current) over mean input power (VIN times its current)
       over the same 15 periods
   * - phase_dead_time_ns, phase_order_mismatches, stage_delay_least_ns, stage_delay_most_ns
     - poise_sigma/sizing/phases.py on the switches' gates over the same periods (Phases below)

The window must be in steady state: the means of VOUT over its first and last seven periods must agree within
1 mV and those of the input power within 2 %. A record that is missing, garbled or cut short, a VIN or load that
moves, or a clock that misses an edge is refused as well.

The bench runs at reltol 1e-4. At ngspice's default of 1e-3 the tolerance on VOUT is about 0.9 mV, a sixth of its
ripple, and benches/converter_settings.py, which runs the deck at its own settings and at a step limit and reltol
ten times finer, read a ripple 17 % high on the schematic at tt_27 (6.33 against 5.40 mV) with the efficiency
within 0.7 %. At reltol 1e-4 against 1e-5 and a 5 ns step limit the two agree within 1 % (Settings below).

Settings
--------

``python benches/converter_settings.py build/converter_settings --netlist build/extracted/converter.spice --corner
tt_27`` ran the bench's deck on the extracted converter of this tree at its own settings (reltol 1e-4, a step limit
of one period) and at reltol 1e-5 with a 5 ns step limit. The efficiency agreed within 0.04 % (43.180 against
43.197 %) and the ripple within 0.05 % (5.812 against 5.815 mV), inside the 1 % that the script asks. VOUT,
start-up, dead time and stage delays agreed within 0.02 ns or better.

Results
-------

The figures below are from ``signoff run signoff/converter.toml`` (see Timed CI for the run), on the extracted
converter (capacitance only) at the specification's nine corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT (V)
     - Start-up (ns)
     - Ripple (mV)
     - Efficiency (%)
     - Dead time (ns)
     - Stage delay, least (ns)
     - Stage delay, most (ns)
   * - tt_m40
     - 0.857
     - 16.5
     - 6.2
     - 43.7
     - 1.65
     - 6.16
     - 6.96
   * - tt_27
     - 0.854
     - 15.2
     - 5.8
     - 43.2
     - 1.55
     - 6.30
     - 7.00
   * - tt_125
     - 0.850
     - 14.5
     - 4.8
     - 41.7
     - 1.43
     - 6.31
     - 6.78
   * - ss_m40
     - 0.850
     - 20.2
     - 8.0
     - 43.5
     - 2.17
     - 7.40
     - 7.80
   * - ss_27
     - 0.848
     - 19.2
     - 8.6
     - 43.2
     - 2.05
     - 7.75
     - 8.09
   * - ss_125
     - 0.842
     - 18.5
     - 7.3
     - 42.1
     - 1.89
     - 7.60
     - 8.14
   * - ff_m40
     - 0.858
     - 12.9
     - 9.0
     - 43.5
     - 1.26
     - 5.11
     - 6.25
   * - ff_27
     - 0.856
     - 12.1
     - 8.0
     - 42.7
     - 1.19
     - 5.21
     - 6.21
   * - ff_125
     - 0.853
     - 11.8
     - 7.2
     - 40.5
     - 1.11
     - 5.24
     - 5.96

Every period of every corner changed phase in the XSPICE model's order. VOUT and start-up keep a wide margin on our
own rows, and the ripple stays under half of the 20 mV stretch row. The efficiency misses its 70 % stretch row at
every corner (Efficiency below).

Crossing study
--------------

Outside CI, the converter bench runs at the seven crossings of the crossing study (study/corners.toml, see the
comparator's notes, "Crossing study"). Our own rows on VOUT and the start-up are written for VIN at 1.8 V, and a
2:1 stage gives at most VIN/2, so at the crossings VOUT is judged over VIN at 0.8/1.8 (the study's own row
vout_per_vin) and the start-up level is that fraction of VIN, exactly 0.8 V at 1.8 V. The nine corners keep their
rows as written. ``make crossings`` writes the table below.

.. crossing study table converter: written by study/crossings.py tables, not by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_m40_1v62
     - ff_125_1v62
     - ff_m40_1v98
     - ss_125_passives_low
     - ff_m40_passives_high
     - sf_27
     - fs_27
     - Worst
     - Verdict
   * - efficiency_pct
     - at least 70 %
     - 44.24
     - 43.23
     - 40.96
     - 41.95
     - 43.77
     - 43.41
     - 42.77
     - 40.96 (ff_m40_1v98)
     - stretch row, missed
   * - ripple_mv
     - at most 20 mV
     - 8.001
     - 8.717
     - 15.61
     - 9.946
     - 6.513
     - 8.389
     - 4.486
     - 15.61 (ff_m40_1v98)
     - stretch row, met
   * - vout_v
     - at least 0.8 V
     - 0.7337
     - 0.7575
     - 0.9517
     - 0.8394
     - 0.8637
     - 0.8561
     - 0.8497
     -
     - judged as vout_per_vin at the crossings
   * - startup_ns
     - at most 1000 ns
     - 26.64
     - 14.27
     - 10.69
     - 15.67
     - 15.59
     - 16.88
     - 14.93
     - 26.64 (ss_m40_1v62)
     - met
   * - phase_dead_time_ns
     - at least 0 ns
     - 2.929
     - 1.305
     - 1.048
     - 1.885
     - 1.26
     - 1.721
     - 1.486
     - 1.048 (ff_m40_1v98)
     - met
   * - phase_order_mismatches
     - at most 0
     - 14
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 14 (ss_m40_1v62)
     - missed
   * - stage_delay_least_ns
     - at least 4.5 ns
     - 10.33
     - 6.812
     - 3.715
     - 7.599
     - 5.109
     - 7.08
     - 5.768
     - 3.715 (ff_m40_1v98)
     - missed
   * - stage_delay_most_ns
     - at most 12.5 ns
     - 13.48
     - 7.959
     - 4.504
     - 8.143
     - 6.251
     - 7.587
     - 6.541
     - 13.48 (ss_m40_1v62)
     - missed
   * - vout_per_vin
     - at least 0.44445
     - 0.4529
     - 0.4676
     - 0.4807
     - 0.4663
     - 0.4798
     - 0.4756
     - 0.4721
     - 0.4529 (ss_m40_1v62)
     - met

Runs at commit dfae75f, each from the project's root:

- ``signoff sim study/converter.toml converter --corner ss_m40_1v62,ff_125_1v62,ff_m40_1v98,ss_125_passives_low,ff_m40_passives_high,sf_27,fs_27 --samples 0 --out build/crossings/converter_converter``

.. end of crossing study table converter

VOUT over VIN (0.453 to 0.481) and the start-up (10.7 to 26.6 ns) hold at every crossing, and the ripple stays
under the stretch row's 20 mV (15.6 mV at ff, -40 C and 1.98 V). Our own rows on the phases miss at the two
supply extremes. At ss, -40 C and 1.62 V each stage of the delay line lags the one before by 10.3 to 13.5 ns
against 12.5 ns, and the stages change phase out of the model's order in 14 of the window's 15 periods. At ff,
-40 C and 1.98 V a stage lags by only 3.7 ns against 4.5 ns. The starved stage's current comes from a long PMOS
with its gate at VSS, so the delay moves with supply, process and temperature together: 3.7 to 13.5 ns over the
crossings against 5.1 to 8.1 ns over the nine corners. The dead time holds (at least 1.05 ns), so the two
switches of a plate never conduct together. The misses stay on signoff/pending (study:converter_phases_crossing).
A bias that holds the stage current over the supply is the lever.

Efficiency
----------

At tt_27 the extracted converter draws 197.8 uW from VIN (110 uA) and delivers 85.4 uW, 43.2 %. With no load at
all it still draws 60 uA, and with the clock stopped 1.1 uA, the bias (runs of the bench's deck on the extracted
netlist of this tree, with the load set to zero and with CLK held at 0 V). The schematic of the same circuit, which
has no wiring, reads 81.1 % (``signoff sim signoff/converter.toml converter --corner tt_27 --schematic`` on this
tree). The difference is the capacitance of the wiring that switches rail to rail every period.

The hand sum of the losses at tt_27 (poise_sigma/sizing/converter.py, held against the bench in
tests/test_converter_hand.py) shows where the power goes. The wiring is summed from the extracted netlist's
capacitors on every net that switches from rail to rail (1.23 pF), and the flying plates' from their capacitance to
the other nets (87 fF for each bottom plate and 27 fF for each top plate, swinging by VIN/2). The gate drive and the
generator's own devices come from a run of the schematic's generator and switch cells on supplies of their own.

.. list-table:: Losses at tt_27, 100 uA
   :header-rows: 1

   * - Part
     - Hand (uW)
   * - conduction, I (VIN/2 - VOUT)
     - 4.4
   * - flying bottom plates
     - 5.3
   * - flying top plates
     - 1.8
   * - switched wiring of the generator and the phase routes, C VIN^2 f
     - 79.6
   * - gate drive of the sixteen switches
     - 4.8
   * - the generator's devices
     - 9.2
   * - the generator's bias
     - 2.0
   * - all losses, hand (bench)
     - 107.1 (112.4)
   * - efficiency, hand (bench)
     - 44.4 % (43.2 %)

As a check of the wiring's share, the same deck on the extracted netlist with all its capacitors taken out draws
59.8 uA against 110.4 uA, so the wiring costs 50.6 uA, against 48.2 uA by hand (a 610 ns run of each at tt_27).

The plan budgeted about 60 fF of switched generator nodes. The layout switches about twenty times that. Each slice
is drawn in the style of the comparator (route.two_rows), where every pin gets a via stack to a met3 trunk and a
met4 stub, so each of the slice's switching nets carries 15 to 25 fF. The clock of each slice runs to the next one
and to its own latch (about 40 fF each), and each of the twelve phase nets runs the width of its column to the
four switch cells (29 to 34 fF). At 100 uA the output power is 85 uW, so the 70 % stretch row leaves about 14 uA for
the generator, the gate drive and all wiring together, once the conduction and plate losses are paid. The row
stays open on signoff/pending. The levers, in order of size: a generator drawn with local li1 and met1 wiring
beside its stage, at a few femtofarads a net; a non-overlap latch of NAND gates, which needs two switching nets
fewer in each slice; and phase routes no longer than a stage's switch row.

.. image:: converter/converter_load.png

The figure and doc/converter/converter_load.txt are written by ``make converter-load`` (benches/converter_load.py
on the extracted netlist at tt_27, with the bench's deck at each load). The overhead of about 60 uA hardly moves with
the load, so the efficiency rises with it, from 17 % at 25 uA to 56 % at 200 uA, where VOUT is still 0.813 V.

Phases
------

The XSPICE model of the generator (benches/converter_phases.sp) is a d_osc clock at 20 MHz, three inverting delays
of 6.25 ns (d_inverter), and for each stage the same NOR latch as the slices, with inverter and NOR delays of 50 and
80 ps, driving analog phase nets through dac bridges. It served as the phases of the sizing bench before the
generator existed, and it is the reference that the generator's phases are held against. The bench never uses
it.

poise_sigma/sizing/phases.py reads the sixteen switches' gates (v(xdut.xstage_K.xSWITCH.drive)) at VIN/2. The input
switch is a PMOS and is on while its gate is low, the other three are NMOS and on while their gate is high. It gives
four figures over the window, each one of our own rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
     - Row
   * - phase_dead_time_ns
     - for each plate (input and top_out on the top plate, bottom_out and ground on the bottom plate), every time one
       switch turns on, the time since the other turned off; the least over the window
     - at least 0
   * - phase_order_mismatches
     - a stage enters phase 1 when input and bottom_out are both on, phase 2 when top_out and ground are both on;
       the periods whose sequence of these eight events differs from the model's
     - at most 0
   * - stage_delay_least_ns, stage_delay_most_ns
     - from each event of stage K-1 to the next event of stage K
     - 4.5 to 12.5 ns

The stage delay's row is the range of the sizing bench's sweep in which the ripple stays at or below 7.8 mV at tt_27.
The model itself gives a dead time of 0.13 ns, no mismatch and stage delays of 6.20 and 6.30 ns. On the extracted
converter the dead time is 1.1 ns at ff_125 and the stage delays 5.1 to 8.1 ns over the corners (Results).

Switch sizing
-------------

benches/converter_sizing.py drives the four stages' switch cells from the XSPICE model through dac bridges, with
the kit's MiM for the flying and output capacitors and a 100 uA load, and sweeps every switch from half to twice
its size at ss_m40, tt_27 and ff_125, and the stage delay from 2 to 12.5 ns (doc/converter/sizing.rst, which it
writes). Its efficiency leaves out the generator. At ss_m40 the chosen sizes give the highest efficiency of the
sweep, halving every switch lets VOUT fall by about 32 mV, and doubling them raises VOUT by about 14 mV for about
2.5 points of efficiency.

Hand values
-----------

tests/test_converter_hand.py holds the bench's run at tt_27 (digested into tests/cases/converter_tt_27.toml,
which names the run) against three hand figures. The switches' on-resistances come from an operating-point run of
the stage's schematic cells at the run's VOUT: input 689, bottom_out and top_out 536, ground 821 Ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Hand
     - Tolerance
   * - output drop at 100 uA, coth(t / (2 R C)) / (4 C f) with each phase's series resistance and length
     - 45.8 mV
     - 44.4 mV
     - 10 %
   * - ripple, a numpy model of the four stages at the run's switch times (its slow-switching bound I T / (8 C)
       is 10.4 mV)
     - 5.81 mV
     - 6.39 mV
     - 20 %
   * - losses (the table above)
     - 112.4 uW
     - 107.1 uW
     - 15 %

The numpy model solves the four stages, the output capacitor and the plates' capacitance exactly between switch
events and runs to the periodic steady state. With ideal switches and stages an eighth of a period apart it gives
I T / (8 C) within 0.2 %, which a test holds. Its drop reads 45.4 mV against the bench's 45.8 mV.

Simulation cost
---------------

One run of the bench on the extracted converter at tt_27, alone on one core of the eight-core machine with two
other jobs running, took 82.7 s of ngspice's time for the 35 periods and the 10 ns before VIN: 2.36 s a period and
about 1,200 time points a period (42,203 in all). At reltol 1e-3 the same run took about a third of the points.
The nine corners then cost about 12.4 core-minutes. In a ``signoff run signoff/converter.toml -j 6`` of this tree,
with six runs side by side, the nine runs took 93 to 122 s each, 15.9 core-minutes, and the whole configuration
3 min 46 s of wall time (drc, lvs and pex of the four cells 25 s).

The same deck at tt_27 from ``signoff sim signoff/converter.toml converter --corner tt_27 -j 1`` at commit 18e13c1,
pinned to one core while two other runs used two more, took 49.1 s of ngspice's elapsed time (42,174 points), so
the 2.36 s a period above is the dearer of the two measurements and the table below is priced from it. Saving only
the recorded vectors instead of ``save all`` took 53.0 s against 54.9 s in a pair of runs side by side, too little
to change the deck for.

CI table
--------

The converter adds one configuration to every CI run, priced from the cost above.

.. list-table::
   :header-rows: 1

   * - Runs in one CI signoff
     - Clock periods each
     - Core-minutes
   * - converter bench, 9 corners
     - 35 (and the 10 ns before VIN)
     - 12.4 at 2.36 s a period
   * - drc, lvs and pex of the converter and its three sub-cells
     -
     - about 1
   * - all
     -
     - about 13.4

The 15 core-minutes that the converter may take hold on one core alone. Side by side with other runs a period
costs more, as the signoff run above shows (15.9 core-minutes with six runs at once).

Timed CI
--------

Each run is ``bash .ci/run`` in a fresh clone of main beside the shared folder, with an empty HOME and CI=true,
timed by ``/usr/bin/time``. The eight-core run had the machine to itself. The two-core run was pinned with
``taskset -c 0,1`` while shorter runs of ours (the supply bench at nine corners, one converter bench and unit tests)
used cores 2 to 7. Commit 18e13c1 differs from e77340e only in the notes.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Whole run
     - Unit tests
     - signoff/modulator.toml
     - signoff/converter.toml
   * - e77340e
     - all eight
     - 2,289 s (38 min 9 s)
     - 1,731 passed and 6 expected failures in 157 s
     - 1,853 s (spec 1,204 s, faults 649 s)
     - 181 s (drc, lvs and pex 20 s, spec 180 s)
   * - 18e13c1
     - two
     - 3,355 s (55 min 55 s)
     - the same in 240 s
     - 2,743 s (spec 2,388 s, faults 355 s)
     - 267 s (drc, lvs and pex 10 s, spec 266 s)
   * - 7e3a4b8
     - two
     - 5,002 s (83 min 22 s)
     - 1,933 passed and 6 expected failures in 453 s
     - 3,998 s (spec 3,485 s, faults 513 s)
     - 420 s (drc, lvs and pex 27 s, spec 393 s)

Both runs ended with exit code 0 and SIGNOFF PASS for all three configurations; the converter's efficiency row is
a stretch row, printed as missed, and stays on signoff/pending. On two cores the converter's configuration took
about 4.5 minutes of the 56, and 4 minutes of the 60 are left for what is still to come.

The run at 7e3a4b8 had the machine to itself and also ended with exit code 0 and SIGNOFF PASS for all three
configurations, but on a slower machine: the converter's nine runs took 68 to 86 s of ngspice's elapsed time each
(77.4 s at tt_27 against 49.1 s at 18e13c1), and the whole run 83 minutes, past the 60. The overrun is the
modulator's loop benches' (the modulator's notes, "Timed CI") and stands on signoff/pending.
