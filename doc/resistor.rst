Resistor pair
=============

The modulator's Rin and Rfb must match, because their ratio sets the gain, so they are drawn as one
interdigitated pair of sky130_fd_pr__res_xhigh_po resistors. Each resistor is a chain of straight segments of
equal width and length, joined in series through metal at their heads. The segments stand side by side in
ABBA or ABAB order, with one dummy segment at each end of the row. A dummy is covered by met1 from head to
head and sits on VSS, so both its ends and its body are at VSS. The resistors have no bends, because
a bend adds a corner square that neither the model nor LVS knows exactly.

The generator is ``resistor_pair(layout, w, l, segments, order="ABBA", l_b=None, taps=False)``. W and L are
the width and length of one segment in um, and ``segments`` is the number of segments per resistor. In ABBA
order the pattern repeats every two segments of each resistor (ABBAABBA for four), so the count must be
even, and the two resistors' centroids coincide. ABAB order takes any count (ABABAB for three). The cell is named after every
parameter, for example res_xhigh_po_pair_w5p73_l286p5_s2_abba.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - A1
     - resistor A, the bottom head of its first segment
   * - A2
     - resistor A, the free head of its last segment (bottom for an even count, top for an odd one)
   * - B1
     - resistor B, the bottom head of its first segment
   * - B2
     - resistor B, the free head of its last segment
   * - VSS
     - both dummies, and the body terminal (sub) of every segment, which is the substrate
   * - A_1 ... A_(n-1), with taps
     - resistor A, the node between its segments k and k + 1, on met2
   * - B_1 ... B_(n-1), with taps
     - resistor B, likewise

The kit's xhigh_po device has a third terminal for the body. We draw no well under the resistors, so the
body is the substrate, and the block around the pair must tie the substrate to VSS with a ring, as the grid
cell does. Every port is labelled in the cell's top cell, the taps on met2 and the others on met1.

A width under 0.35 um or over 5.73 um, a width, l or l_b off the 5 nm grid, an l or l_b under 0.51 um, a
count that is not a whole number of at least 1, an odd count in ABBA order, an unknown order, a taps value
that is not true or false and taps on one segment each raise a ValueError that names the parameter, before
anything is drawn.

Unequal lengths and taps
------------------------

``l_b`` gives B's segments a length of their own, so that a ratio other than one can be trimmed in length
while the pattern stays as it is. The sizing study trims Rfb 1 % long, which gives Rin as A in segments of
283.74 um and Rfb as B in segments of 286.58 um. Every segment starts at y = 0, so B's top heads
stand higher or lower than A's, and the dummies keep A's length. The cell name gains a part such as
_lb286p58 only when l_b differs from l, so a pair of equal lengths keeps its name and netlist.

The bottom links are as before. At the top, A's links and the dummies' VSS track stay at A's length and
cross B's heads or bodies in met2. When the lengths differ by less than 1.12 um, B's own middle track would
come within a pitch (0.56 um) of one of them, and the two tracks would merge. B's top links then move inside
B's head, to the height of A's middle track while B's head reaches it, and otherwise to the end of B's head
away from A's tracks. The trial grid tests/cases/length_trial_points.toml holds nineteen pairs with B from
1.12 um shorter than A to 20 % longer, taps on some, and B at the least length under a longer A. All passed
``signoff run --only drc,lvs,pex`` at commit 04e50e5, on a configuration of their own. Two of them (B 0.3 um
longer and 0.8 um shorter), drawn with a trial edit that left B's links on B's own middle track, merged the
tracks, which LVS found and DRC did not.

With ``taps=True`` every inner node of each resistor becomes a port, for a divider's tap. The modulator's
narrow pair (0.69 um, two segments of 341.68 um each, ABBA) holds R2 as A and the VCM divider as B, and B_1
is VCM. A tap keeps the name the subcircuit gives the node, A_k between A's segments k and k + 1, and its pin
is the met2 link track, labelled at its middle. The taps follow the five ports of the table, A's in chain
order and then B's. A pair of one segment each has no inner node, so taps on it raise a ValueError rather
than give a cell without the ports asked for. The cell name ends in _taps.

signoff's LVS holds sizes to 1 %, about the size of the Rfb trim, so LVS alone can hardly tell a trimmed
pair from an untrimmed one. The subcircuit's lines and Magic's extraction of the grid cell (A's segments at
283.74 um and B's at 286.58 um) show the trim.

Kit device, extraction and LVS
------------------------------

The combined models that ngspice loads have one scalable device, sky130_fd_pr__res_xhigh_po with w and l
in um, and five fixed-width wrappers (0p35, 0p69, 1p41, 2p85 and 5p73) that take only l and call the
scalable device with their width. The model's body is 2000 Ohm/sq over (l - 0.0592) / (w - 0.056) squares,
with a current-crowding term under 0.69 um, and each head adds 188.2 / (w - 0.056 + 1.41) Ohm. Our
subcircuit names the scalable device with the drawn w and l on one line per segment, dummies included, and
no m.

Magic extracts a segment of 5.72 to 5.74 um (and likewise for the other four widths) as the fixed-width
device with l only, and any other width as the scalable device with w and l. The length it reports is
the POLYRES length, since it adds back 0.08 um at each end. signoff's LVS takes a fixed-width name as the
scalable device of that width, so the Rin and Rfb cell matches our schematic. The kit's own netgen set-up
lists the six as separate classes with no equate. We ran netgen by hand with that set-up on the extracted
Rin and Rfb cell against its schematic, and it reported the extracted sky130_fd_pr__res_xhigh_po_5p73 and
the schematic's sky130_fd_pr__res_xhigh_po as unmatched classes. A flow that uses the kit's netgen would
need the fixed-width name in the schematic for those five widths.

Layers and rules
----------------

The layers come from what Magic's deck reads as an xhigh_po device (its uhrpoly type and the xpc head) and
what it writes for one.

.. list-table::
   :header-rows: 1

   * - Layer
     - Drawn
   * - poly (66/20)
     - one rectangle per segment, w wide, the body and both heads
   * - POLYRES (66/13)
     - the body, l long, ending where the licon slots end
   * - URPM (79/20)
     - one box over the row, 0.2 um beyond the poly (rpm.3), at least 1.27 um wide (urpm.1a)
   * - NPC (95/20), PSDM (94/20)
     - one box each over the row, 0.095 um (rpm.5) and 0.11 um (rpm.4) beyond the poly
   * - licon (66/44)
     - slots of 0.19 x 2.0 um (licon.1b, licon.1c) along the segment, 0.52 um apart (licon.2c), 0.08 um
       inside the poly
   * - li1, mcon, met1
     - a pad over each head's contact region; met1 over the whole of each dummy
   * - via, met2
     - the series links and the dummies' VSS track, across the heads

Magic reads a head as the poly beyond POLYRES, grown back 0.08 um into it, and requires that contact
region to extend the body by 2.16 um (licon.1c + li.5), so the head poly runs 2.08 um past POLYRES. Its body
must be at least 0.35 um in both directions. Since the body is POLYRES less 0.08 um at each end, the least
length is 0.51 um. The kit's PCell allows 0.5 um, but a 0.5 um segment drawn here failed Magic's P+ poly.1a
check (``signoff run --only drc,lvs`` on a trial configuration), and 0.51 um passed. The segments stand
0.48 um apart, as the kit's PCell draws them (Magic allows 0.21 um between resistors). The links run in
met2 on three tracks across each head, A's on the outermost, B's next and the dummies' VSS track on the
third at the top, so a link crosses the other resistor's heads without touching them.

Grid
----

The grid wraps each point in a substrate ring, and the configuration joins the pair's own VSS with the
ring's. Grid cells are extracted with capacitance only. ``signoff run signoff/primitives.toml --only
drc,lvs,pex`` passed all eight resistor grid cells (68 of 68 grid cells in all, at commit cfb48ef).

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - Segments each
     - Order
     - Why
     - Grid cell (um2)
   * - 0.35
     - 10
     - 2
     - ABBA
     - narrowest width
     - 117.1
   * - 0.69
     - 0.51
     - 1
     - ABAB
     - least length
     - 48.3
   * - 1
     - 20
     - 3
     - ABAB
     - a width between the fixed ones, so Magic extracts the scalable device, and an odd count
     - 370.3
   * - 2.85
     - 40
     - 4
     - ABBA
     - typical, two ABBA units
     - 1,650
   * - 5.73
     - 286.5
     - 2
     - ABBA
     - Rin and Rfb
     - 11,522
   * - 5.73
     - 286.5
     - 2
     - ABAB
     - Rin and Rfb in the other order
     - 11,522
   * - 5.73
     - 283.74, B 286.58
     - 2
     - ABBA
     - Rin and Rfb as trimmed, Rfb 1 % long
     - 11,525
   * - 0.69
     - 341.68
     - 2
     - ABBA, taps
     - R2 and the VCM divider, with the taps A_1 and B_1
     - 3,156

Rin and Rfb
-----------

The plan draws Rin and Rfb 5.73 um wide with 100 squares each, 573 um of body. We split each into two
segments of 286.5 um in ABBA order, so the pair is six segments with the dummies, and the cell is 37.2 um by
291.1 um (10,822 um2 without the ring). One segment each would need a straight run of about 578 um, and a
modulator of under 60,000 um2 with a side that long is at most 104 um wide, a strip of 5.6 to 1 with no
room to spare. A single segment each can't be ABBA either, so the centroids would not coincide. Two segments
each fit along the long side of a floorplan of about 300 by 200 um. Four segments each would save length we
don't need and add four segments, about 12 ms per clock period in the loop (see below). The two dummies are
as wide as the working segments and take 3,283 um2 of body, which the plan's area budget for all
resistors (10,000 um2) does not allow for.

Bench
-----

benches/resistor_pair.sp holds 10 mV across each resistor, from VDD/2 + 5 mV at A1 and B1 to VDD/2 - 5 mV
at A2 and B2, with the substrate at VSS. It prints ``resistance_kohm`` twice, A's resistance and then B's, from an
operating point, and ``ratio_error_pct``, 100 (R_A / R_B - 1), signed.

The bias follows the kit's model. The body's value is scaled by a substrate term in the voltage from the
body to the device's second terminal, and by a voltage coefficient in the voltage across it. In the loop,
Rin and Rfb meet at X, which sits near VCM, so the bench puts both resistors at VDD/2 over the substrate.
There the substrate term lowers the body by 0.048 % against a resistor at 0 V. The voltage coefficient
grows with the field along the body, so it is small for our long segments: 0.45 V across one 286.5 um
segment changes it by under 1 ppm. We still keep 10 mV across, so the figure is the small-signal value at
the loop's operating point. Moving the low end of a segment from 0.9 V to 0.45 V raises it by 0.024 %
through the substrate term, which is the largest effect of the loop's swing.

Results
-------

The row resistor_pair_kohm holds R_A and R_B between 125 and 285 kOhm at every corner. The row
resistor_ratio_mismatch_pct takes the ratio error over 300 samples at tt_27, drawn with signoff's seeds 1 to
300, and signoff's 3sigma statistic gives the mean less 3 sigma and the mean plus 3 sigma, each held to the
row's bounds. The row has only a maximum of 0.35 %, but signoff also fails a value that meets a lone maximum
only by being negative, unless the bench lists the figure under as_printed. Our bench does not, so a lower
end under -0.35 % fails the row too, and in effect both ends are held to 0.35 %. Both rows pass on the
extracted cell with ``signoff run signoff/primitives.toml --only spec -j 3`` at commit 41e4952 with the ratio
row changed to 300 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_A (kOhm), bench on the extracted cell
     - by hand, as ngspice applies the model
     - by hand, with the body's temperature coefficients
   * - tt_m40
     - 201.94
     - 201.94
     - 236.65
   * - tt_27
     - 201.94
     - 201.94
     - 200.95
   * - tt_125
     - 201.92
     - 201.92
     - 157.52
   * - ss_m40
     - 232.23
     - 232.23
     - 274.40
   * - ss_27
     - 232.23
     - 232.23
     - 231.02
   * - ss_125
     - 232.21
     - 232.21
     - 177.66
   * - ff_m40
     - 171.65
     - 171.65
     - 199.48
   * - ff_27
     - 171.65
     - 171.65
     - 170.86
   * - ff_125
     - 171.64
     - 171.64
     - 136.47

Note that the bench's resistance does not move with temperature. The kit's body model carries tc1 of
-1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K and tc2 of 2.7e-6 per K2 about 25 C, but its value is an expression
of node voltages, and ngspice applies no tc1 or tc2 to such a resistor (the kit's issue "ngspice does not
apply tc1, tc2 to resistors with equation for r", google/skywater-pdk 169, still open). Only the heads, whose
value is a constant, follow their own coefficients. In ngspice, xhigh_po therefore moves only with the
res corner, from 0.85 (ff) to 1.15 (ss) of nominal, and not from 0.66 to 1.36 as the plan takes from the
model card. With the card's coefficients the row would still pass, at 274.4 kOhm at ss_m40 and 136.5 kOhm at
ff_125. The modulator's benches see the same flat resistors, so its ff_125 and ss_m40 corners in simulation
are milder than the plan's budget assumes.

.. list-table::
   :header-rows: 1

   * - Ratio error, tt_27
     - Seeds
     - Samples
     - Sigma (%)
     - Mean (%)
     - Mean - 3 sigma, mean + 3 sigma (%)
     - Row
   * - ``signoff run signoff/primitives.toml --only spec -j 3`` (the row)
     - 1 to 300
     - 300
     - 0.1083
     - -0.0076
     - -0.333, 0.317
     - passes
   * - the first 30 samples of that run, as the row judged them before
     - 1 to 30
     - 30
     - 0.0813
     - -0.026
     - -0.270, 0.217
     - passes
   * - signoff's deck of one sample with its seed changed, run by hand
     - 1001 to 1300
     - 300
     - 0.1162
     - -0.0074
     - -0.356, 0.341
     - fails at the lower end
   * - ``signoff run signoff/primitives.toml --only spec -j 3 --seed 1``
     - 10001 to 10300
     - 300
     - 0.1143
     - -0.0155
     - -0.359, 0.328
     - fails at the lower end
   * - tests/test_resistor_pair.py, 300 pairs in one deck
     - 7
     - 300
     - 0.111
     - 0.001
     -
     -
   * - ``monte_carlo`` of tests/test_resistor_pair.py run by hand, 10 decks of 300 pairs
     - 11 to 20
     - 3000
     - 0.1148
     - 0.0006
     - -0.344, 0.345
     -
   * - hand value
     -
     -
     - 0.1145
     - 0
     - ±0.343
     -

The first four rows come from commit 41e4952 with the ratio row at 300 samples. For the hand draw we
copied the run deck and the extracted cell of one sample from signoff's folder of the resistor_pair bench,
set ``.option seed`` to each of 1001 to 1300, and ran every deck in ngspice 45 in a folder of its own, with
signoff's start-up file, one thread each and three at a time. The mean and the sample sigma are taken as
signoff takes them, and the two ends are judged by the rule above. With seed 1 the copied deck gives back
signoff's first sample to every printed digit. ``--seed 1`` makes signoff draw its samples from seeds 10001 to
10300. We ran it with ``--out`` to a folder of its own, and it failed the row with "ratio_error_pct is
-0.35852, at most 0.35 by its sign alone".

The limit sits at the expected figure. The plan's own arithmetic gives 3 sigma of 0.343 % for the Rin and Rfb
pair against the 0.35 % limit, 2 % of margin. A sample sigma scatters by 1 / sqrt(2 (n - 1)), which is 13 %
for 30 samples and still 4.1 % for 300, twice the margin. We split the 3,000 pairs above into 100 groups of
30. The mean plus 3 sigma exceeded 0.35 % in 41 of them, and 56 failed at one end or the other, as signoff
judges the row. The groups' 3 sigma ran from 0.280 % to 0.412 % (5th to 95th percentile). For larger groups
we drew 20,000 sets of normal values with the hand sigma and zero mean in numpy (``default_rng(1)``) and
judged each set as signoff does.

.. list-table::
   :header-rows: 1

   * - Samples
     - Sets whose upper end fails
     - Sets that fail at either end
   * - 30
     - 41 %
     - 55 %
   * - 300
     - 33 %
     - 45 %
   * - 1000
     - 22 %
     - 32 %
   * - 3000
     - 10 %
     - 15 %

Two of our three draws of 300 in ngspice fail the row, both at the lower end. The row passes with signoff's
fixed seeds because their 300 samples spread by 0.108 %, 5 % under the hand value. So a correct pair of this
size still passes or fails the row by the draw at 300 samples, only a little less often than at 30, and the
row tells us little about the design. We have left the limit as it is.

Hand values
-----------

tests/test_resistor_pair.py reads the kit's numbers from the combined models: the sheet resistance and the
head's resistance of the tt corner with nominal resistors, the body's and the head's length and width
expressions, their temperature coefficients, the substrate and voltage terms, and the mismatch coefficient
sw_mm_sky130_fd_pr__res_xhigh_po = 4.64e-2. It evaluates the model's own expressions with a small
evaluator of arithmetic, so a garbled or missing parameter fails.

The mismatch enters the body alone, as rbody0 (1 + 0.0464 AGAUSS(0, 1, 1) / sqrt(w l mult)) with w and l of
the segment in um. A segment of 5.73 x 286.5 um draws 0.1145 %. Each resistor's two segments draw
independently, so a resistor spreads by 0.1145 / sqrt(2) = 0.081 %, which is 4.64 % / sqrt(W L) with W L the
whole resistor's 5.73 x 573 um2, and the ratio of two by sqrt(2) x 0.081 = 0.1145 %. The heads' own
mismatch (6.3 % / sqrt(w) on 26.6 Ohm each) adds about 7 ppm of R_A, against the body's 810 ppm, and is
left out.

.. list-table::
   :header-rows: 1

   * - Test
     - Requires
   * - mismatch coefficient
     - 4.64e-2 in the kit's global parameters, entering the body as above
   * - hand sigma
     - the kit's expressions give sqrt(2) x 4.64 % / sqrt(W L) within 0.1 %; 3 sigma is 0.343 %
   * - hand resistance
     - 100,966 Ohm of body and two 26.6 Ohm heads per segment; 201.94 kOhm for R_A as ngspice applies the
       model at tt_27, 200.95 kOhm with the body's coefficients
   * - bench against the hand value
     - within 0.1 % at tt_27, tt_m40 and tt_125, on the grid cell's schematic. 0.1 % is a fifth of the
       0.49 % that the body's coefficient alone gives between 25 and 27 C, so a factor of 2, a lost head or
       a coefficient applied by a new ngspice would all show
   * - bench with the body's coefficients at 125 C
     - within 1 % of 157.5 kOhm. It fails (201.9 kOhm) and stays in as a listed miss, marked as an expected
       failure, so that it reports when ngspice starts to apply the coefficients
   * - ratio sigma, Monte Carlo
     - 300 pairs in one deck with MC_MM_SWITCH = 1, seed 7; the sample sigma within 20 % of the hand value,
       which is 4.9 times its 4.1 % scatter, so a factor of 2 or a lost sqrt(2) (41 %) fails
   * - each resistor and each segment draws its own
     - R_A alone spreads by 0.081 % within 20 %, A and B are uncorrelated, and A's middle node spreads by
       10 mV x sqrt(2) x 0.1145 % / 4 = 4.0 uV within 20 %. A draw shared by the two segments would leave
       the middle node still, and one shared by A and B would leave the ratio at zero
   * - known resistors
     - a stand-in of ideal resistors (200 and 199.5 kOhm, both ways round, and 130 against 131 kOhm) reads
       back within 1 ppm, with the sign of the ratio error
   * - bad input
     - a missing cell, coefficient, device or model, and a garbled expression all fail

tests/test_resistor.py checks the generator: one netlist line per segment with the kit device, its w and l
and the body on VSS, the chains from port 1 to port 2, the dummies with every terminal on VSS, and the bad
parameters. It also traces the drawn layout with no help from the generator. It joins met1 pieces through
vias and met2, walks from each port's label through the heads to the other port, and reads the order of
the segments from their x positions. The order must be the one asked for, the centroids of A and B must
coincide in ABBA order and differ in ABAB order, and a layout with its links removed must fail the trace.
With l_b from 5 nm to 4 um either side of l, and at the least length, every link must stay a met2 piece of
its own, every via must sit inside its met1 and met2, and the chains must still trace. Each tap's label must
take the net between the two segments that the chain from port 1 to port 2 joins there.

Run time
--------

One run of the bench takes 0.15 s of wall time in ngspice on one core (``rusage all`` on signoff's deck),
almost all of it loading the kit's models. The operating point takes 3 iterations and 0.47 ms.

In a transient the kit's xhigh_po is costly. benches/xhigh_po_cost.py writes a deck of COUNT segments of
5.73 x 286.5 um, each driven by a 20 MHz square wave into 2.5 pF, with trtol 1 and a step limit of 0.6 ns,
over 200 clock periods. With 9 segments the transient took 5.18 s, 25.9 ms per period or 2.9 ms per segment
and period, and with 27 segments 16.7 s, or 3.1 ms per segment and period. The same deck with no
resistor took 0.06 s. The kit's segments also raised the time points from 96 to 117 per period. This agrees
with the plan's 2.8 ms per segment, and the Rin and Rfb pair's six segments add about 17 ms to every period of
the loop, the two dummies 6 ms of it.

``.ci/run`` pinned to two cores with ``taskset -c 0,1``, in this worktree with its virtual environment and
build already made (not a fresh clone), at commit cf4d9cb, took 516 s and ended with exit code 0. The unit
tests took 273 s of it (tests/test_resistor_pair.py alone took 42 s in an earlier run), and the spec group of
signoff/primitives.toml, with the resistor pair's 39 runs among its rows, took 40 s.

The ratio row at 300 samples raises the resistor pair's runs to 309. ``signoff run signoff/primitives.toml
--only spec -j 3`` at commit 41e4952 ran the spec group's 357 decks, at most three at once, in 39 s of wall
time. We take each run's ngspice time as the span from the creation of its log to the log's last write. The
300 samples of the ratio row spent 69.0 s of ngspice time in all (0.15 to 0.34 s each, 0.24 s median),
about 1.2 core-minutes, where the first 30 of them spent 6.8 s. They took 26.6 s of the wall time. The hand
draw of seeds 1001 to 1300, three at a time, took 21.3 s of wall time and 63.6 s of ngspice time.
