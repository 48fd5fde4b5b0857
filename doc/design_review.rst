Design review
=============

This table follows each finding of the plan's review ("Design review of the plan") and the two cases of the
second review, through to the circuit, bench or test that answers it. A part that is not built yet names the
work that will build it; its row on signoff/pending keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - CI on two cores at nine corners with a 30-sample Monte Carlo overruns 100 core-minutes when records
       are counted in time rather than in clock periods.
     - high
     - Records are counted in clock periods. The comparator bench runs 16 single decisions of one period
       (two end checks and a 14-step bisection) and then a sequence of eight periods, 24 periods in all
       against the plan's 40. It runs with KLU and a 50 ps step limit.
     - ngspice's own run time of the comparator bench per setting at tt_27, ss_125 and ss_m40 (about 12 s
       a run as chosen, against 62 to 67 s before), and the wall time of a whole ``.ci/run`` pinned to two
       cores (569 s, before the bench was made cheaper), in doc/comparator.rst. The extracted modulator's cost
       per period and the CI table rebalanced from it are in doc/modulator.rst ("Simulation cost"). The
       two-core run at 7e3a4b8 took 5,002 s on a slower machine, past the 60 minutes, and stands on
       signoff/pending (study:ci_two_cores).
   * - R2
     - sndr from power-on with every decimated word in the FFT reads 8 to 10 dB.
     - high
     - The sizing study finds that the short form settles within 6 words from power-on at ss_m40 in 32 runs,
       so the sndr bench drops 8 (poise_sigma/sizing/values.toml, doc/sizing.rst). The sndr bench is not built
       yet.
     - tests/test_spectrum.py: a record that keeps its fill words is refused as not settled. The study's
       warm-up runs read -6.2 to 10.9 dB with the fill words kept.
   * - R3
     - Rin and Rfb drawn 0.69 um wide give a 30-sample gain error near the 2 % row.
     - high
     - Not built yet. The resistor pair is drawn 5.73 um wide.
     - Not built yet (resistor pairs and MiM arrays, the ratio Monte Carlo; the gain bench).
   * - R4
     - The first plan's converter ripple is ten times the 20 mV row.
     - medium
     - Four stages of 10 pF at 20 MHz, an eighth of a period apart, with 20 pF at VOUT (doc/converter.rst). See
       also C2.
     - The converter bench at nine corners after extraction reads 4.8 to 9.0 mV of ripple at 100 uA (the
       converter's notes, "Results"), under the slow-switching bound I T / (8 C) of 10.4 mV.
   * - R5
     - Transmission gates at VOUT sized at tt leave VOUT at 0.58 V at ss_m40.
     - medium
     - The two switches at VOUT are NMOS cells of nfet_01v8_lvt, 2 x 2.5 / 0.15 um, sized at ss_m40 in the sizing
       bench with the XSPICE phases (doc/converter/sizing.rst).
     - Our own row vout_v (at least 0.8 V at 100 uA) passes at nine corners after extraction, 0.842 V at ss_125
       and 0.850 V at ss_m40 (the converter's notes, "Results").
   * - R6
     - A signed 22-bit sinc3 word wraps at full scale, and a masked model wraps with it.
     - medium
     - The sinc3 model (poise_sigma/sizing/sinc3.py) uses unmasked Python integers. The decimator is not
       built yet.
     - tests/test_sinc3.py: all-ones, all-zeros and alternating streams give the literal words 2097152, 0 and
       1048576. The Icarus and d_cosim cases come with the decimator.
   * - R7
     - A bench that applies 1 mV about VCM fails its measure once the extracted comparator has a few mV of
       systematic offset.
     - medium
     - The comparator bench finds the trip point by a 16-step bisection at each corner (alterparam keeps the
       sample), prints it as comparator.offset_mv, and applies 1 mV past it after 100 mV the other way, for
       both signs.
     - tests/test_comparator_bench.py: the extracted comparator with 0.5 fF added to one latch output
       reports both resolve times, and a stand-in of known offset and delays gives its offset and its 3.0 ns
       and 4.0 ns back within 5 %.
   * - R8
     - The numpy loop fed R from geometry and a sheet resistance at ss_m40 and ff_125 shows up to 6 dB of
       false SNDR gap.
     - medium
     - The sizing study takes R, the body capacitance and the MiM at each corner from ngspice
       (poise_sigma/sizing/passives.py), and also sizes with the card's temperature factor, which ngspice
       leaves out.
     - tests/test_study.py: at ss_m40 and ff_125 the loop's R is the R that ngspice measures, to 1 %. The sndr
       bench's model gap is not built yet.
   * - C1
     - The converter's phases come from XSPICE models and d_dac bridges, so the bench leaves out the
       generator's and gate inverters' current. A converter at 67 % on the chip reads 72 % on the bench.
     - medium (stretch row, and no cell makes the phases)
     - The phase generator is a transistor cell in four slices inside the converter, supplied from VIN, and the
       converter bench drives only CLK (doc/converter.rst). The XSPICE model serves the sizing bench and the
       phase check only.
     - The converter bench after extraction counts every current from VIN. It reads 40.5 to 43.7 % against the
       70 % stretch row, because the wiring of the generator and of the phase routes draws about 50 uA at
       20 MHz (the converter's notes, "Efficiency"); the row stays open on signoff/pending.
   * - C2
     - Four cells a quarter period apart change phase in pairs, so VOUT is refreshed every 12.5 ns and the
       ripple is 20.8 mV by the plan's own formula, not 10 mV.
     - medium (stretch row)
     - The stages change phase an eighth of a period apart, one stage delay of the generator's line after
       another (doc/converter.rst).
     - Our own rows on the stage delay (4.5 to 12.5 ns) and the order of the stages' phase changes against the
       XSPICE model pass at nine corners; the ripple is held against I T / (8 C) and a numpy model of the four
       stages at tt_27 (tests/test_converter_hand.py).

The converter was built after both cases of the second review, and each is answered above.

The plan allowed the comparator's input-length fault to go uncaught if the comparator has margin at ss. With
the input pair's L doubled, signoff catches it at ss_125 alone, where Q falls 10.07 ns after the clock edge
against the 10 ns row, and the comparator stays as designed (doc/comparator.rst, "Planted fault"). The catch is
narrow, so a later change to the comparator or its bench can turn it into a listed miss.

Second round
------------

The plan's second round of review (S1 to S8 of "Design review of the plan") came after the comparator was
built and a clock period of the extracted loop was timed. This table follows each finding to the modulator as
laid out, or to the part that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - S1
     - The kit's xhigh_po evaluates an expression of its voltages at every iteration, so each segment costs
       simulation time in every period, and a CI table timed with ideal R and C does not close.
     - high
     - The modulator holds 12 xhigh_po devices: Rin and Rfb in two segments each and R2 and the VCM divider in
       one row of four segments of one length, each row with a dummy at each end. Separate pairs for R2 and
       the divider would hold 16. The CI table is rebalanced from the measured cost, and it does not close on
       two cores.
     - The cost per period of the extracted modulator at tt_27 and ss_m40, both extractions, with and without
       KLU, and the rebalanced CI table, in the modulator's notes ("Simulation cost", "CI table"). At tt_27 with
       a 2 ns step limit the 12 devices cost about 86 of 154 ms per period, and a dummy as much as a working
       segment.
   * - S2
     - The 32-word sndr record cannot tell a 10 dB loss from the scatter of two correct loops.
     - medium
     - Not built yet. The sndr bench's spread of 16 numpy runs, the noise in bins 5 to 16 and the 256-word long
       form come with the modulator's SNDR and THD rows.
     - Not built yet (the sndr bench's model and noise gaps, and the long form).
   * - S3
     - The converter's start-up row "peak VOUT at most 1.8 V" cannot fail.
     - low
     - Our own row startup_ns: from VIN applied until VOUT first reaches 0.8 V at 100 uA, at most 1,000 ns.
     - The converter bench at nine corners after extraction, from 0 V, reads 11.8 to 20.2 ns. A stand-in whose
       generator never starts fails the row (tests/test_converter_post.py).
   * - S4
     - A feedback driver after the SR latch moves each feedback edge with the latch's regeneration time, an
       error at the loop's input that nothing shapes.
     - medium
     - The retimer (poise_sigma/blocks/retimer.py) completes a flip-flop with the SR latch as its master: a
       clocked inverter passes the decision while CLK is low and holds it while CLK is high, and the driver and
       the DOUT buffer follow it.
     - Our own row feedback_spread_ns (supply bench, at most 0.5 ns) passes at nine corners after extraction,
       0.014 to 0.301 ns. tests/test_retiming.py: on the schematic at reltol 1e-4 the driver after the latch
       spreads the edge by only 0.130 ns at tt_27, so the row does not catch it at mid-scale, and both cases
       that ask for more than 1 ns and more than 2 ns are expected failures (the modulator's notes, "Supply and
       the feedback edge"). The 1.6 ns read earlier came from wrong decisions at the default reltol (third
       round). Our own row feedback_delay_ns (at most 5 ns from the falling edge of CLK) catches it: the edge
       after the latch comes 26.26 ns after the falling edge, against 0.40 ns retimed, and a stand-in clocked on
       the rising edge fails it as well (tests/test_retiming.py, tests/test_supply_bench.py).
   * - S5
     - A 20-device flip-flop adds about 8 ms to every simulated period.
     - high
     - The retimer's flip-flop part is 6 transistors (the clock inverter and the clocked inverter), and the
       retimer with its pre-driver, driver and buffer 12.
     - The cost per period of the whole extracted modulator with the retimer in place (the modulator's notes,
       "Simulation cost").
   * - S6
     - At the half-period loop delay the worst gain error sum comes to 1.8 to 2.0 % against the 2 % row.
     - medium
     - The sizing study draws Rfb 1 % longer than Rin and keeps the worst budget at 0.83 % over nine corners
       ("Sizing of the loop"). The driver's on-resistance is 174 and 309 Ohm at ss_m40, 0.09 % and 0.15 % of
       200 kOhm, inside the plan's 0.2 % (the modulator's notes, "Retimer").
     - Not built yet (the gain rows at nine corners and over 30 samples).
   * - S7
     - Text left behind by the retiming: a comparator bench loaded by the driver, and budgets and models at a
       delay of 0.1 period.
     - low
     - The comparator bench's Q is loaded by the retimer's input devices and QB by nothing, as in the modulator
       (the comparator's notes). The sizing study's loop works at the half-period delay ("Sizing of the loop").
     - The comparator row at nine corners with the retimer's load. The sndr bench's model gap is not built yet.
   * - S8
     - At ngspice's default trtol of 7 the extracted comparator takes wrong decisions in the loop.
     - high
     - The supply bench, the only loop bench so far, runs at ``.option trtol=1``. Its settings were checked
       once against a step limit and reltol ten times finer at tt_27.
     - At tt_27 the finer run gives 17.12 uA against the bench's 17.03 uA and the same feedback spread to
       0.001 ns (the modulator's notes). The gain and sndr benches will each need their own check.

Third round
-----------

The plan's third round of review (T1 to T8 of "Design review of the plan") measured one clock period of the
extracted modulator under several settings, swept the extracted comparator alone at DC levels, and drew the
two mismatch rows of the primitives again with other seeds. This table follows each finding to the change or
the run that answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1
     - The CI table was priced at 62 ms per period, while the extracted modulator costs 194 ms at the supply
       bench's 0.5 ns step limit, and the unit tests ran one at a time.
     - high
     - Every loop bench runs with a step limit of one clock period (the supply bench and the sine record
       today). The unit tests run in parallel under pytest-xdist (``-n auto`` in ``make unit``), with the tests
       of a module-scoped fixture kept on one worker.
     - The cost per period at the loop's settings and the CI table priced from it, with the two timed clean-clone
       CI runs, in the modulator's notes ("Simulation cost", "CI table").
   * - T2
     - At the loop's settings the extracted comparator alone decides wrongly near its trip point, so a loop bench
       could count the simulator's errors as the design's.
     - high
     - benches/settings_check.py holds each loop bench's figures against reltol 1e-4 on its own stimulus, and
       benches/decision_sweep.py counts the comparator's wrong decisions at the bench's and the loop's settings.
     - The sweep at tt_27, tt_125, ff_125 and ss_m40 (the comparator's notes, "Decisions near the trip point"):
       at the loop's settings the extracted comparator takes 72, 33, 0 and 40 wrong decisions and the schematic
       103, 171, 69 and 40, while at the comparator bench's settings every run has one clean trip. The review's
       tt_27 pattern is reproduced exactly, and a test of the sweep requires it to report wrong decisions. The
       supply bench and the sine record agree with reltol 1e-4 on the extracted modulator (the modulator's
       notes, "Settings of the loop benches").
   * - T3
     - The resistor pair's ratio row of 30 samples passes or fails by the draw.
     - medium
     - The row is judged over 300 samples with its limit of 0.35 % unchanged. It passes on signoff's seeds 1 to
       300 (mean less and plus 3 sigma -0.333 % and 0.317 %), but two other draws of 300 fail it at the lower
       end (-0.356 % and -0.359 %), because the pair's true 3 sigma lies 2 % under the limit. The row stays
       open on signoff/pending with both figures.
     - ``signoff run signoff/primitives.toml``, and the draws with seeds 1001 to 1300 and ``--seed 1`` (the
       resistor pair's notes, "Results").
   * - T4
     - The CI table left out the gain bench's settling, the linearity bench's, the supply bench's finer step
       and the model loading.
     - high
     - The table carries every run's settling and the loading of the kit's models, measured from ngspice's own
       times.
     - The CI table in the modulator's notes.
   * - T5
     - The CI gain window of a sinc3 of 128 resolves 0.27 %, which was in no line of the gain budget, while the
       values file named only the long form's 766-period window.
     - high
     - The sizing study finds the CI window's resolution itself and writes the two windows apart, as
       [gain_bench.ci] and [gain_bench.long_form] in the values file, whose reader refuses a file without
       either. The window is a line of the gain budget. The plan's sum of 0.83 %, 0.33 % and 0.27 % counts the
       ratio twice, because the study's 0.83 % already holds the ratio's 0.35 % and the driver's 0.2 %. With
       the window the sum is 1.10 %, which leaves 0.90 % of the 2 % row.
     - tests/test_study.py on the values file. The budget with the CI window is in the sizing notes ("Gain
       budget with the CI window"), from ``make sizing`` at commit b19d3b4.
   * - T6
     - A pair enlarged to 7.6 um costs more gain error through Rfb's body than it wins on the ratio.
     - medium
     - The pair stays as drawn, and the ratio row is judged over 300 samples (T3).
     - The primitives' configuration.
   * - T7
     - A settings check against a 0.5 ns step limit cannot see the comparator's hazard, and a bit-by-bit check
       cannot pass on a sine.
     - medium
     - The check's reference is reltol 1e-4 at the bench's own step limit. It prints the first differing
       period and holds the figures, the sine's as the means of four start phases within 3 dB.
     - tests/test_settings_check.py holds the comparison on the review's figures: the schematic's 52.3 against
       64.0 dB fails, the extracted modulator's 65.2 against 64.0 dB and 59.4 against 60.8 dB pass. Our own
       runs: the extracted modulator agrees within 0.9 dB at tt_27 and 1.0 dB at ff_125, and the schematic
       fails by 13.0 dB at tt_27 (50.1 against 63.1 dB), so it runs at reltol 1e-4 wherever it runs in a
       loop (the modulator's notes, "Settings of the loop benches").
   * - T8
     - ngspice applies no temperature coefficient to the xhigh_po body, so the loop benches at -40 and 125 C
       simulate milder resistors than the model card gives.
     - medium
     - No change to the benches, because a deck cannot give the kit's model a coefficient. The sizing study
       sizes against both views and the gain margin is read from the card's view.
     - The sizing study's two views, and the row sizing:xhigh_po_temperature on signoff/pending.

The settings check also explained a question left open by the second round. The modulator's schematic toggled in
nearly every period at mid-scale, where the extracted modulator sits in a limit cycle of 13 to 14 periods. At
reltol 1e-4 the schematic sits in a limit cycle too, so the toggling came from its comparator's wrong decisions
at the coarse settings. With the schematic at reltol 1e-4, the driver after the SR latch spreads the feedback
edge by only 0.130 ns at mid-scale, and the feedback-spread row no longer catches it. That case (S4) is kept as
an expected failure in tests/test_retiming.py. The feedback-delay row added later catches the same fault by the
time of the edge rather than its spread.

Fourth round
------------

The plan's fourth round of review (U1 to U7 of "Design review of the plan") ran the comparator bench and the loop
benches at low-supply crossings, a Verilog-A test module, an independent loop model and the xhigh_po segment in
both of the kit's model libraries. This table follows the findings that the crossing study answers. U1 and U2
belong to the Verilog-A model and U6 to the traced gain gap, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - U3
     - The kit's two libraries disagree on xhigh_po's temperature, and signoff's corners load the one in which
       ngspice applies no tc1 or tc2.
     - high
     - The passive crossings are ss at 125 C with res and cap low and ff at -40 C with res and cap high
       (study/corners.toml), and study/classic.py runs the gain bench and the sndr bench's short form under the
       classic library at ss_m40 and ff_125, with the extracted devices and as the generic xhigh_po, which
       reaches 1.278 and 0.750 of nominal. The extracted devices themselves reach only 1.107 and 0.869 there,
       because the classic library's sized xhigh_po keeps a fixed sheet resistance.
     - The modulator's notes, "The kit's classic library": gain error 0.097 to 0.482 % and SNDR 61.3 to 67.4 dB
       under the classic library, every row held. sizing:xhigh_po_temperature is a 'tool:' row on
       signoff/pending with these runs standing in. The passive crossings in the modulator's crossing table
       (``make crossings``).
   * - U4
     - The converter's own rows are absolute (0.8 V), so at VIN 1.62 V a correct converter reads as broken.
     - medium
     - The start-up level is 0.8/1.8 of VIN (0.8 V at 1.8 V, so the nine corners are unchanged), the post
       script prints VOUT over VIN, and the study's converter configuration judges it by a row of its own at
       0.8/1.8.
     - tests/test_converter_post.py (the start level follows VIN, and a VOUT just under 0.72 V at 1.62 V never
       starts). The converter's crossing table: VOUT over VIN 0.453 to 0.481 and start-up 10.7 to 26.6 ns at
       the seven crossings; the phase rows miss at the supply extremes (study:converter_phases_crossing).
   * - U5
     - A study configuration in signoff/ would be taken for a signed configuration and would add its crossings
       to CI.
     - medium
     - The study's corners and configurations live in study/, and ``make crossings`` runs them with
       ``signoff sim`` outside ``make test``.
     - The Makefile's signoff target names only primitives, modulator and converter; the timed CI runs list
       those three configurations.
   * - U7
     - At ss, -40 C and 1.62 V the comparator resolves 1 mV in 54.9 ns rising against the 10 ns row.
     - high
     - Measured, not mended here: the bench's trip point comes from decisions at the operating point, while the
       clocked comparator's tail recharges only to 0.21 V in the reset and trips about 1.1 mV higher whatever
       its last decision, and the latch nodes take 6.64 ns to split by 10 % of VDD. The comparator for the
       crossings mends the cell.
     - The comparator's notes, "At the slow-cold crossing", with the decision sweep's trip points after each
       sign and the node voltages; study:comparator_crossing and study:feedback_spread_crossing on
       signoff/pending.
