Sizing of the loop
==================

The modulator's passives are set by a study that anyone can run again from source with ``make sizing``. It
derives the loop's transfer functions, confirms them against ngspice, sizes R and C for 1.8 V and 20 MHz over
the nine corners of the specification, and writes the chosen values and the benches' record lengths to
poise_sigma/sizing/values.toml, which the layout generators and the loop benches read. Every figure below comes
from the run ``make sizing`` (that is, ``python -m poise_sigma.sizing.study doc/sizing``) at the commit named in
the first line of doc/sizing/results.toml, which holds all of them. The plots in doc/sizing/ come from the same
run.

Chosen values
-------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Drawn as
   * - Rin
     - 200 kOhm
     - xhigh_po, 2 segments of 5.73 x 283.7 um
   * - Rfb
     - 202 kOhm (Rin + 1 %)
     - xhigh_po, 2 segments of 5.73 x 286.6 um, interdigitated with Rin
   * - C1
     - 1.25 pF
     - 2 MiM units of 17.5 x 17.5 um
   * - R2
     - 2 MOhm
     - xhigh_po, 2 segments of 0.69 x 341.7 um
   * - C2
     - 5 pF
     - 8 MiM units, in one common-centroid array with C1
   * - VCM divider
     - 2 x 1 MOhm
     - xhigh_po, 2 segments of 0.69 x 170.8 um each, a matched pair
   * - VCM decoupling
     - 2 pF
     - 3 MiM units

The time constants are R1 C1 = 0.25 us and R2 C2 = 10 us, against the plan's starting row of 0.5 us and 10 us.
Rfb is drawn 1 % longer than Rin. This trim centres the systematic gain error over the corners, which is
always negative because X moves with the input.

.. list-table:: Worst figures over nine corners and both views of the resistors (numpy loop)
   :header-rows: 1

   * - Row
     - Limit
     - Margin kept by the choice
     - Worst figure
   * - SNDR, long form (256 words, -6 dBFS)
     - at least 40 dB
     - 10 dB
     - 57.7 dB (ff_27, card's coefficients)
   * - THD
     - at most -40 dBc
     - 10 dB
     - -58.5 dBc (ff_27, card's coefficients)
   * - gain error, systematic + driver + 3 sigma of the ratio
     - at most 2 %
     - 0.5 %
     - 0.83 % (0.29 % systematic at ss_m40 with the card's coefficients, 0.2 % for the driver, 0.35 % from
       the ratio)
   * - supply current at mid-scale
     - at most 40 uA
     - 10 uA
     - 25.4 uA
   * - area (passives as drawn by our generators, comparator, 30 % for routing)
     - at most 60,000 um2
     - 10,000 um2
     - 38,965 um2
   * - linearity, 10 % to 90 % (stretch row)
     - at most 0.4 %
     - none
     - 0.06 % (ff_m40, card's coefficients)

Transfer functions
------------------

The derivation is in poise_sigma/sizing/derivation.py, in sympy. The quantizer is a source, Vout = k Y + VQe,
where Vout is DOUT about mid-scale, and the driver feeds -Vout back through Rfb. Following the paper (section
II), the voltage of X in the two resistor currents is first kept apart as a source Vint, while X itself is the
integral of their current into C1 and the R2-C2 branch. With Rin = Rfb = R1 and k = 1 this gives

.. math::

   D(s) = sR_1(C_1 + C_2) + s^2 R_1 C_1 R_2 C_2, \qquad
   STF = \frac{1}{1 + D}, \qquad NTF = \frac{D}{1 + D}, \qquad DT = \frac{-2}{1 + D}

The same method gives the paper's equations 2 to 4 for the first-order loop exactly (a test holds this).
For the second-order loop our result differs from the paper's equations 6 to 8 as printed in our copy:

.. list-table::
   :header-rows: 1

   * - Term
     - Paper, as printed
     - Ours
     - Why they differ
   * - NTF (eq. 7)
     - s(sR1C1R2C2 + R1C1) / (1 + sR1C1 + s^2 R1C1R2C2)
     - D / (1 + D)
     - The paper leaves out the current that the R2-C2 branch draws from X (the term sR1C2). With that
       current set to zero our NTF is equation 7 exactly.
   * - STF (eq. 6)
     - (1 + sR2C2) / (1 + sR2C2 + sR1C1)
     - 1 / (1 + D)
     - In a single loop STF + NTF = 1, and ours meet it. The printed STF and NTF do not, and they have
       different denominators, so we take equation 6 for a slip or a conversion fault of the copy.
   * - distortion term (eq. 8)
     - 1 / (1 + sR1C1 + (1 + sR2C2))
     - -2 / (1 + D)
     - The printed form reads 1/2 at DC, where the first-order equation 4 and ours read -2. At DC the output
       error is minus twice the movement of X, which is the gain error that the study sizes against.

Two more results of the derivation matter for the design. With unequal resistors the DC gain is Rfb / Rin and the
distortion term at DC is -(1 + Rfb/Rin), so a trim of Rfb moves the gain by the trim. And when X is one node
(no separate Vint), the loop's DC gain is finite: STF(0) = k / (k + 2) and NTF(0) = 2 / (k + 2). A passive loop
has no integrator, so its in-band noise is not shaped down to DC but held at a floor set by the comparator's
effective gain k. Below the NTF's corner near 14 kHz the noise is flat, and above it the shaping is first order
up to about 80 kHz and second order beyond.

Derived functions against the loop
----------------------------------

The numpy loop (poise_sigma/sizing/loop.py) is exact between clock events. Its state is the node voltages of
the network (X, Y, the resistors' inner nodes and VCM), and each part of a clock period is one matrix step with
its sources held. It takes R, C, the clock, the loop delay, the comparator's offset, the driver's resistance
in each state and each resistor's body capacitance, lumped half at each end of a segment as the kit's model
lumps it. A test holds it against a fourth-order Runge-Kutta integration of node equations written out by hand
to 0.1 uV. At the chosen values, tt_27, with a 2.1 kHz tone at -20 dBFS and 65,536 periods:

.. list-table::
   :header-rows: 1

   * - Frequency
     - STF, loop
     - STF, circuit with k = 358
     - STF, paper's method with k = 1
     - STF, paper eq. 6
   * - 2.1 kHz
     - 1.001
     - 1.004
     - 1.000
     - 1.000
   * - 10 kHz
     - 1.002
     - 1.004
     - 1.007
     - 0.993
   * - 20 kHz
     - 1.001
     - 1.004
     - 1.028
     - 0.985
   * - 50 kHz
     - 1.004
     - 1.005
     - 1.178
     - 0.978
   * - 100 kHz
     - 1.025
     - 1.006
     - 1.272
     - 0.976

The effective gain k = E[v y] / E[y^2] of the comparator in the loop is 358, so the STF is flat well past the
band, as the whole-circuit function with that k predicts. The paper's method with k = 1 predicts a rise of 18 %
at 50 kHz and 27 % at 100 kHz that the loop does not show. The output noise, taken as white quantization error
of the measured variance through the whole-circuit NTF, agrees with the loop's own noise density within 1.7 dB
in every octave from 40 to 640 kHz (doc/sizing/ntf.png). The 10 to 20 kHz octave, which holds the tone's fifth
to ninth harmonics, reads 7.7 dB above the model. The 20 to 40 kHz octave reads 4.1 dB above it, and the study
does not separate the cause. The octave above 640 kHz reads 5.8 dB above the model, where the half-period delay
and the sampling leave the continuous-time model. The paper's equation 7 lies 4 to 41 dB above the loop's noise
in the octaves from 10 to 640 kHz.

The DC transfer (doc/sizing/dc_transfer.png) is compared with its hand value from the movement of X:
density x VDD = VDD + (Rfb/Rin) VIN - (1 + Rfb/Rin) mean(X). A test holds the loop's gain at the chosen values at
ff_125 against this hand value to 0.02 %.

Confirmation in ngspice
-----------------------

benches/sizing/paper_loop.sp is the paper's loop of section II with its values (Rin = Rfb = 50 kOhm, C1 =
10 pF, R2 = 1 MOhm, C2 = 10 pF, 5 V, 10 MHz, a 0-to-VDD ramp over 10 ms). The comparator is ideal and
behavioural (XSPICE adc_bridge, d_dff and dac_bridge with a 1 ns edge), which is allowed in this study and in no
signed-off block. The output is filtered by the paper's second-order 16 kHz low-pass with a Q of 0.33
(section IV, an XSPICE s_xfer). The same ramp in the numpy loop, filtered by the study's exact discretisation of
the same filter, agrees with ngspice within 0.17 % of VDD at every 10 us sample (doc/sizing/paper_ramp.png).
The study's filter, fed ngspice's own bits, gives the deck's filtered output within 0.17 % as well. Both bit
streams through the study's filter, which leaves the two filters' difference out, agree within 0.23 %. A numpy
loop with the retimed loop's half-period feedback delay reads 0.48 % there against the same ngspice record, so
this comparison tells the delay apart where the 1 % on the filtered ramp does not. The bit densities over the
ramp are 0.500, and 0.128 and 0.872 over its first and last quarters, in both simulations. The ngspice run took
31 s on one core in the study's run (100,000 periods).

The derived NTF is compared with both simulations on the noise above the band, over 65,536 periods in the
middle of the ramp. The numpy loop's quantizer gain there is k = 278, and the quantization error is taken as
white with the variance that the numpy loop shows.

.. list-table:: Output noise of the paper's loop (dB V^2/Hz)
   :header-rows: 1

   * - Octave
     - ngspice
     - numpy loop
     - circuit NTF, k = 278
   * - 20 to 40 kHz
     - -96.7
     - -99.2
     - -100.5
   * - 40 to 80 kHz
     - -94.1
     - -96.4
     - -95.3
   * - 80 to 160 kHz
     - -88.9
     - -90.0
     - -89.4
   * - 160 to 320 kHz
     - -82.7
     - -82.8
     - -82.8
   * - 320 to 640 kHz
     - -73.1
     - -73.6
     - -74.8

tests/test_paper_confirmation.py runs the ramp in CI. It holds the filtered outputs to 1 % of VDD, both bit
streams through one filter to 0.35 %, the densities over the first and last quarters to 0.005 of 0.125 and
0.875, a half-period delay above 0.35 %, and the noise of ngspice and of the derived NTF to 3 dB of the numpy
loop's in every octave. Note that ngspice reads 2.5 and 2.3 dB above the numpy loop in the two lowest octaves,
so two simulations of one loop use most of that 3 dB.

Corners
-------

R and C at each corner come from ngspice, by an operating-point and AC run of the kit's devices under the
corner's own header (poise_sigma/sizing/passives.py, which writes poise_sigma/sizing/passives.toml). ngspice
moves xhigh_po only with the res setting, from 0.85 (ff) to 1.15 (ss) of tt_27, because it applies no tc1 or
tc2 to the kit's body resistor (doc/resistor.rst). Silicon follows the card's coefficients as well, from 0.676
(ff_125) to 1.359 (ss_m40). The study therefore runs every corner in two views, as ngspice simulates it and
with the card's temperature factor, and the chosen values must keep their margins in both. The MiM moves from
0.880 (ff) to 1.127 (ss) of tt_27 and not with temperature. The body capacitance of the resistors (the kit's
0.106 fF/um2, scaled by its own corner setting) is in the loop at every corner. The mismatch of the ratio comes
from the kit's 4.64 % um / sqrt(W L) over each whole resistor.

Sweep and choice
----------------

The sweep runs 72 candidates: R1 of 200 and 300 kOhm, C1 of 1.25, 2.5 and 5 pF, R2 of 1 and 2 MOhm, C2 of 5 and
10 pF, and a trim of Rfb of 0, 0.5 and 1 %. Each candidate runs at the half-period loop delay of the retiming
flip-flop, from power-on for the SNDR and from mid-scale for the DC inputs, at 18 cases. A candidate passes when
it keeps every margin of the table above, when the short form of the sndr bench settles from power-on within the
8 words that the bench drops (ss_m40 in both views, 32 runs over the trip point and the start phase), and when
some sinc3 window resolves the gain to 0.1 % (next section). Of those, the study takes the candidate of the
shortest gain record at 0.1 %, which is the long form's record, then the one of least area, then the one of the
smallest gain budget, which is the row with the least margin. A tie on all three stops the study.

Five candidates pass with the shortest record, 766 periods per input. Two of them, R1 200 kOhm, C1 1.25 pF,
R2 2 MOhm and C2 5 pF with a trim of 0.5 % and of 1 %, also have the least area (38,965 um2). The 1 % trim has
the smaller gain budget (0.83 % against 1.18 %) and is taken. Its SNDR is 1.4 dB lower (57.7 dB against
59.1 dB), which leaves 17.7 dB to the row.

Without a trim no candidate with R2 C2 = 10 us keeps the gain margin: the plan's starting row reaches 1.72 %
(a systematic error of -1.38 to -0.57 %). R2 C2 = 20 us brings the systematic error down to -0.87 to -0.33 %,
but the short record then does not settle from power-on at ss_m40 before its end (every one of those candidates
reads 40 words). The trim keeps R2 C2 at 10 us and wins the margin back at the ratio instead.
doc/sizing/sndr_tau.png shows the long-form SNDR against R1 C1 and R2 C2 at tt_27.

The trim needs a pair whose two resistors differ in length by 1 % (2.84 um on each 283.7 um segment). The
resistor pair primitive draws equal lengths today, so the modulator's layout must add that.

Record lengths
--------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Plan
     - Study
   * - sndr, short form
     - warm-up words dropped
     - 8
     - 8: the record settles within 6 words in all 32 runs at ss_m40, and the bench keeps 2 more
   * - gain, CI
     - settling periods, then one sinc3-weighted mean
     - about 116, then 382 (a sinc3 of 128)
     - 0, then 382 (a sinc3 of 128), for 0.27 %
   * - gain, long form
     - settling periods, then one sinc3-weighted mean
     - a sinc3 of 256
     - 0, then 766 (a sinc3 of 256), for 0.1 %

The gain bench starts X, Y and VCM at VDD/2 and reads the gain from one sinc3-weighted mean of DOUT at 25 % and
one at 75 % of VDD. For each sinc3 ratio the study slides the window's start over the first 5,000 periods and
compares the gain it gives with the gain over 18,000 periods of the same run, at every case and trip point. The
settling is the first start after which the error stays within 0.1 % at every later start searched, taken only
in the first half of the starts so that at least as many starts are judged after it as before. A start where
the error merely dips inside 0.1 % does not count. At exactly 25 % and 75 % of VDD the loop locks to patterns of
four periods and slips between them as X drifts, so the error of a short window moves with its start and with
small changes of R and C. A window taken at a dip would resolve the gain at the values studied and lose that with
a small change of the loop.

Both windows are judged at tt_27, ss_m40 and ff_125 in both views of the resistors and at four trip points. At
the chosen values the worst error over every start searched is:

.. list-table:: Gain error of one window against the long-run gain, worst over every start searched
   :header-rows: 1

   * - Sinc3 ratio
     - Window (periods)
     - Worst error
   * - 64
     - 190
     - 1.30 %
   * - 96
     - 286
     - 0.47 %
   * - 128
     - 382
     - 0.265 %
   * - 192
     - 574
     - 0.158 %
   * - 256
     - 766
     - 0.097 %
   * - 384
     - 1,150
     - 0.068 %
   * - 512
     - 1,534
     - 0.045 %
   * - 768
     - 2,302
     - 0.042 %

A sinc3 of 256 stays within 0.1 % from the very start, so it is the long form's window. Ratios of 64 to 192 never
stay within 0.1 %. CI cannot afford the long form in every gain run, so the CI gain bench reads a sinc3 of 128.
For that window the study takes the worst error over every start searched and rounds it up to the next 0.01 %,
which gives a resolution of 0.27 %. The settling is then found by the rule above with 0.27 % as the limit. Because
the resolution covers every start, the window holds it from the first start and needs no settling periods. The
worst error comes at start 63, and over the second half of the starts it still reaches 0.239 % (at start 4,587).
The error moves with the window's start all through the record, as the locked patterns above make it, rather than
dying away after the start, so a later start would buy less than 0.03 %. Note that the numpy loop starts with
every node at VDD/2, an ideal comparator and the feedback low. Any start-up of the extracted modulator beyond that
belongs to the bench.

The values file names the two windows apart, as [gain_bench.ci] and [gain_bench.long_form], each with its
settling, window, sinc3 ratio and resolution. The study's reader refuses a file that lacks either table, one
that keeps window keys directly under [gain_bench], and one whose window length does not match its ratio. A CI
gain run takes 2 x 382 = 764 periods, against the 2 x 500 of the plan's CI table, so the table's 48 gain runs
in one CI signoff come to 36,672 periods in place of 48,000.

With the fill words kept, the short form reads -6.2 to 10.9 dB at ss_m40 (finding R2 of the plan's review), and
spectrum.settled() refuses such a record.

Gain budget with the CI window
------------------------------

The study chooses against a gain budget of three lines, and the CI window adds a fourth, because a CI gain run
reads one window and its figure can be off by the window's resolution on top of the loop's own error. The
figures come from the run ``make sizing`` (``python -m poise_sigma.sizing.study doc/sizing``) at commit
b19d3b4, which holds the study's code that adds the CI window. The first lines of the values and results files
add "with uncommitted changes" because the files written by an earlier run of the same study and a bench
script of other work lay uncommitted in poise_sigma/ and benches/ during the run.

.. list-table:: Gain error at the chosen values against the 2 % row
   :header-rows: 1

   * - Line
     - Share
     - Source
   * - systematic error, worst case
     - 0.29 %
     - numpy loop at ss_m40 with the card's coefficients, nine corners in both views
   * - driver's on-resistance in series with Rfb
     - 0.20 %
     - the plan's allowance against 200 kOhm, added where it makes the error larger
   * - ratio of Rin to Rfb, 3 sigma
     - 0.35 %
     - the kit's 4.64 % um / sqrt(W L) over each whole resistor
   * - the study's gain budget, the sum of the three lines above
     - 0.83 %
     - the choice requires 0.5 % of margin on it
   * - CI window, a sinc3 of 128
     - 0.27 %
     - worst over every start searched, rounded up
   * - sum with the CI window
     - 1.10 %
     -
   * - margin left of the 2 % row
     - 0.90 %
     -

The built pair's ratio has a 3 sigma of 0.33 % over 210 samples ("poise-sigma architecture", section "Starting
values"), a little under the kit's estimate that the study uses, and with it the sum is 1.09 %. The long
form's window would take 0.1 % in place of 0.27 % and leave 1.07 % of margin. Every line is added at its
worst, as in the study's own budget.

What the study leaves out
-------------------------

The comparator is ideal here: it has an offset but no regeneration time, kickback or noise, so its effects are
left to the sndr bench on the extracted modulator. The supply figure adds the plan's budget for the comparator
(15.8 uA, measured at ff_125) and for switching (5 uA) to the loop's own currents. The area adds a 30 % routing
share, which is a guess until the modulator is laid out. The MiM wiring (about 15 fF per unit of C1, doc/mim.rst)
is not in the loop. At exactly 25 % and 75 % of VDD the loop often locks to a pattern of four periods, so the
gain read there moves in steps. The bench measures it that way too.

Code
----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - poise_sigma/sizing/derivation.py
     - STF, NTF and distortion term in sympy, and the paper's equations as printed
   * - poise_sigma/sizing/loop.py
     - the numpy loop and the exact low-pass of the paper's filter
   * - poise_sigma/sizing/sinc3.py
     - the sinc3 model in unmasked Python integers
   * - poise_sigma/sizing/spectrum.py
     - coherent FFT figures and the settling check
   * - poise_sigma/sizing/passives.py, benches/sizing/passives.sp
     - R, body capacitance and MiM at each corner from ngspice
   * - poise_sigma/sizing/paper.py, benches/sizing/paper_loop.sp
     - the paper's loop in ngspice with an ideal comparator
   * - poise_sigma/sizing/study.py
     - the sweep, the choice, the record lengths, the plots and the files
