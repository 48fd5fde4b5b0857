Modulator
=========

The modulator is the passive second-order loop of Roy and Baker ("A Passive 2nd-Order Sigma-Delta Modulator
for Low-Power Analog-to-Digital Conversion", sections II and III), at 1.8 V and 20 MHz. The input resistor Rin
and the feedback resistor Rfb meet at the integration node X, which C1 holds to VSS. R2 and C2 form the second
low-pass section from X to the comparator input Y. The comparator compares Y with VCM on the rising edge of CLK,
its SR latch holds the decision (DECISION) for the period, and the retimer takes it on the falling edge. The
retimer's driver then drives Rfb (net FEEDBACK) to VDD when Y was below VCM and to VSS otherwise, and its
buffer drives DOUT with the opposite level, so that DOUT's density is VIN/VDD. VCM comes from a divider of two
matched 1 MOhm resistors with a MiM decoupling capacitor.

Every part is drawn by our own code (poise_sigma/blocks/modulator.py) from the primitives and two blocks, the
comparator (see its own notes) and the retimer below. The values are those of "Sizing of the loop", which the
generator reads from poise_sigma/sizing/values.toml.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN
     - input
     - analog input, 0 V to VDD, into Rin
   * - CLK
     - input
     - 20 MHz clock; decisions on the rising edge, feedback edges after the falling edge
   * - DOUT
     - output
     - bitstream, density VIN/VDD; changes just after the falling edge of CLK
   * - VCM
     - inout
     - mid-supply reference from the on-chip divider, decoupled by 2 pF
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate

The top cell also labels the inner nets X, Y, FEEDBACK and DECISION, so that the benches can start X and Y at
VDD/2 and probe the feedback edge.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Drawn as
   * - Rin, Rfb
     - 200 kOhm, 202 kOhm
     - one interdigitated xhigh_po pair, ABBA, 5.73 um wide, 2 segments each (283.74 um for Rin, 286.58 um for
       Rfb), a dummy segment at each end
   * - R2 and the VCM divider
     - 2 MOhm, 2 x 1 MOhm
     - one xhigh_po pair, ABBA, 0.69 um wide, 4 segments of 341.68 um: R2 takes the outer two, the divider the
       inner two with VCM at their joint, a dummy segment at each end
   * - C1, C2
     - 1.25 pF, 5 pF
     - one common-centroid MiM array of 2 x 5 units of 17.5 um (2 for C1, 8 for C2)
   * - VCM decoupling
     - 2 pF (1.87 pF at tt_27)
     - a MiM array of 1 x 3 units of 17.5 um
   * - comparator
     -
     - the comparator cell, inside its own n-well and substrate rings
   * - retiming flip-flop, feedback driver, DOUT buffer
     -
     - the retimer cell, inside its own n-well and substrate rings

The sizing study gives each divider resistor as two segments of 170.84 um. One segment of 341.68 um has the
same length and width, so the divider shares R2's segment and the two fit one row of four working segments.
The generator checks that the two lengths agree. That row holds 6 of the modulator's 12 xhigh_po devices. R2 and the
divider in rows of their own, with the divider in the study's shorter segments, would hold 10 (6 working
segments and 4 dummies), and each device costs simulation time in every period (see "Simulation cost").

Retimer
-------

The comparator's NAND SR latch changes only after the rising edge of CLK, once the latch has regenerated. The
retimer is the slave that completes the flip-flop: a clocked inverter passes the decision while CLK is low and
holds it while CLK is high, so the held node (held) changes once, just after the falling edge, and every stage
after it follows at a fixed delay. A pre-driver and the driver give FEEDBACK, and a buffer on held gives DOUT,
so that the decimator's load never touches the feedback edge.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS (W/L, um)
     - PMOS (W/L, um)
   * - clock inverter (clock_b)
     - 0.42/0.15
     - 0.84/0.15
   * - clocked inverter, data devices
     - 0.42/0.15
     - 1.26/0.15
   * - clocked inverter, clocked devices
     - 0.42/0.5
     - 1.26/0.5
   * - pre-driver
     - 0.75/0.15
     - 1.5/0.15
   * - feedback driver
     - 2 fingers of 2/0.15
     - 4 fingers of 3/0.15
   * - DOUT buffer
     - 0.42/0.15
     - 0.84/0.15

The retimer has 12 transistors (16 devices for ngspice, since the driver is drawn in fingers), against the 20
of the transmission-gate flip-flop that the plan's probe timed. The held node is dynamic for the half period
while CLK is high, so both clocked devices are 0.5 um long to cut their leakage. The PMOS side is wider so that
the feedback edge comes at about the same delay after the clock for a rising and a falling FEEDBACK.

``python benches/retimer_timing.py`` runs the retimer's schematic alone at the nine corners, with Rfb to 0.9 V
and 0.15 pF at FEEDBACK, 10 fF at DOUT and a new decision 3 ns after each rising edge. At commit 0105397 the
delay from the falling edge of CLK to FEEDBACK was 0.375 to 0.552 ns, its spread over rising and falling edges
at most 0.060 ns at one corner (tt_m40), and the held node moved by at most 0.097 V while CLK was high
(tt_125, ss_125, ff_125). The same script on a copy of the netlist with 0.15 um clocked devices (``sed
's/ l=0\.5$/ l=0.15/'``) let the held node drift 0.557 V at ff_125.

The driver's on-resistance is in series with Rfb, and the plan allows it +0.2 % of gain error against 200 kOhm,
which is 400 Ohm. ``python benches/driver_resistance.py ss_m40`` (commit 0105397) gives 174 Ohm for the NMOS
(two 2 um fingers) and 309 Ohm for the PMOS (four 3 um fingers) with 10 mV across them, 0.09 % and 0.15 % of
200 kOhm. The same script works the figure by hand from the bin of the kit's model card that ngspice picks
(u0 with its ute at -40 C, the mobility degradation of ua and ub, toxe, lint, wint, rdsw, and the threshold at
the operating point) and gets 142 Ohm and 244 Ohm, 18 % and 21 % under ngspice. For the NMOS the hand channel
figure agrees within 1 % with 1/gds of the BSIM4 device that ngspice prints, so the gap lies between the
device's own conductance and the current at its terminals, and we have not traced it. Both figures stay inside
400 Ohm. At ss_125, the worst corner for the NMOS, the script gives 288 Ohm and 320 Ohm.

Layout
------

.. image:: modulator/layout.png

doc/modulator/layout.png is written by ``make picture`` from build/gds/modulator.gds (poise_sigma/picture.py).

The two resistor rows lie along the bottom, turned so that every head with a port is at the right end: the
Rin/Rfb pair at the bottom and the R2/divider row above it. Each head runs right on met1 to a via column of its
own and rises on met4 to a channel of met3 trunks. Above the channel sit, from left to right, the decoupling
array, the comparator, the C1/C2 array and the retimer. The retimer stands over the feedback head's column, so
FEEDBACK drops straight from the driver to Rfb. The comparator and the retimer bring their ports out of their
rings on met4 (route.py): the loop's nets and the supplies downwards into the channel, and CLK and DECISION
upwards into a second channel above the band, which carries CLK, DECISION and DOUT across the top, away from X
and Y. The MiM arrays' bottom plates reach the channel's VSS trunk through a met3 tab under each sheet, and a
substrate ring surrounds the whole block.

In the netlist of ``signoff extract signoff/modulator.toml modulator`` (capacitance only, commit 838618c),
summing the coupling capacitors between two nets, X couples 0.002 fF to CLK, and Y 0.06 fF to CLK, 0.06 fF to
DECISION and 0.22 fF to FEEDBACK. X couples 3.1 fF to FEEDBACK, the largest coupling of a loop node; we have not
traced where along the two nets it lies. That coupling carries the derivative of the feedback waveform into X,
a charge of opposite sign at each edge, so it adds no charge over a period and moves the in-band feedback by
about 2 pi x 20 kHz x 3.1 fF x 200 kOhm, under 1e-4 of the signal.

DECISION runs beside CLK across the top channel, so their trunks there are three track pitches apart. At
commit 478378a, with the two on neighbouring tracks, DECISION carried about 51 fF, of which 16.6 fF coupled to
CLK, against the 1.9 fF of the retimer's input devices that the comparator's bench puts on Q. In a run of the
comparator's bench by hand with those capacitors added (commit 8377ca7), the 1 mV decision took 5.14 and 4.77 ns
at tt_27 and 6.45 and 5.79 ns at ss_125 (rising and falling Q), inside the 10 ns row but about 0.45 ns longer
than the bench reports. With the wider pitch, DECISION carries 43 fF and couples 6.7 fF to CLK, and the bench
has not been run with that load.

.. list-table:: Area, from the placed cells' boxes at commit 838618c
   :header-rows: 1

   * - Part
     - Box (um)
     - Area (um2)
   * - Rin/Rfb pair
     - 291.1 x 37.2
     - 10,825
   * - R2/divider row
     - 346.2 x 6.9
     - 2,403
   * - C1/C2 array
     - 96.1 x 36.8
     - 3,539
   * - decoupling array
     - 57.3 x 18.5
     - 1,060
   * - comparator
     - 84.7 x 23.0
     - 1,946
   * - retimer
     - 39.7 x 23.6
     - 935
   * - channels, spacing and the substrate ring
     -
     - 17,482
   * - modulator (signoff's modulator.area_um2)
     - 367.3 x 104.0
     - 38,188

The area row's limit is 60,000 um2. The block is not packed tight: the left end above the Rin/Rfb row and below
the band is empty.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - the via3 where the retimer's clock stub meets the CLK trunk removed
     - tests/faults/clock_via_opened.patch
     - lvs of the modulator
   * - two MiM units 0.54 um apart (capm.2a), in both of the modulator's arrays
     - tests/faults/mim_spacing_cut.patch, the primitives' own fault
     - drc of the modulator

Each junction of a stub and a trunk has one via3, so the clock fault removes the whole via array at that point.
Both faults were caught in ``signoff run signoff/modulator.toml`` at commit 838618c (faults: 5 of 5 items
passed, with the comparator's three).

Supply and the feedback edge
----------------------------

The supply bench (benches/supply.sp) holds VIN at VDD/2, starts X, Y and VCM at VDD/2, and runs 300 clock
periods at ``.option trtol=1`` with KLU and a step limit of one clock period, as every loop bench does. The
clock's edges are breakpoints, and trtol 1 sets the step around them. It prints the mean current drawn from VDD over
the last 256 whole periods (supply.idd_ua). Over the same window it records CLK, FEEDBACK, DOUT and VDD, and
benches/supply_edges.py finds, after each falling edge of CLK, the feedback node's mid-rail crossing in that
period. It prints the spread of these delays (supply.feedback_spread_ns), which our own row holds to 0.5 ns, and
the number of periods with an edge (supply.feedback_edges). The first Newton attempt at the operating point
overflows the xhigh_po model's body expression, an ngspice error that voids the run, so the deck starts the
operating point from gmin stepping (``.option noopiter``).

.. list-table:: From ``signoff run signoff/modulator.toml --only spec`` at commit 15d31e3, capacitance-only extraction
   :header-rows: 1

   * - Corner
     - supply.idd_ua
     - feedback_spread_ns
     - feedback edges in 256 periods
   * - tt_m40
     - 16.04
     - 0.301
     - 39
   * - tt_27
     - 17.00
     - 0.147
     - 39
   * - tt_125
     - 18.57
     - 0.047
     - 38
   * - ss_m40
     - 13.99
     - 0.275
     - 33
   * - ss_27
     - 14.88
     - 0.084
     - 33
   * - ss_125
     - 16.16
     - 0.160
     - 34
   * - ff_m40
     - 18.62
     - 0.284
     - 46
   * - ff_27
     - 19.55
     - 0.162
     - 46
   * - ff_125
     - 22.32
     - 0.014
     - 46

Both rows pass at every corner, the supply with 17.7 uA of margin at ff_125 against 40 uA. With the 0.5 ns step
limit that the bench had before (``signoff run`` at commit 838618c) every figure was within 0.06 uA, 0.005 ns
and one edge of these. At mid-scale the
loop settles into a limit cycle of 13 to 14 periods (runs of six or seven equal bits), so only about 40 of the
256 periods hold a feedback edge, and the idle tone lies near 1.5 MHz, far above the band. The sizing study's
numpy loop (poise_sigma.sizing.loop.simulate at the chosen values with the divider and the decoupling, VIN at
0.9 V, 300 periods from mid-scale, the last 256 counted) gives the same kind of cycle, 10 to 12 periods long,
with 47 edges for a trip point of -12.5 mV and 51 edges for none. The modulator's schematic behaves otherwise:
in tests/test_retiming.py it toggles in about every other period (125 edges in 256 periods at tt_27). We have not
found what the extraction adds that lengthens the cycle so much beyond the schematic's.

The runs below were made at commit 17cb2e9, whose layout had the top channel's tracks at one pitch and the VSS
trunk short of the substrate ring; there the signoff run gave 17.03 uA and 0.140 ns at tt_27. At tt_27 with wire
resistance (``signoff sim`` on a copy of the configuration with ``parasitics = "rc"`` for the modulator) the
bench gives 16.65 uA and 0.123 ns, against those 17.03 uA and 0.140 ns with capacitance only. With a step limit of 0.05 ns and reltol 1e-4, ten times finer, at tt_27 (the deck of the signoff run above,
run by hand) it gives 17.12 uA, 0.141 ns and the same 39 edges, so the bench's settings move the supply by 0.5 %
and the spread by 0.001 ns.

At tt_27 the supply of the run at commit 17cb2e9 is set beside a hand sum of its parts:

.. list-table::
   :header-rows: 1

   * - Part
     - Current (uA)
     - From
   * - Rfb while FEEDBACK is high
     - 2.22
     - 49.6 % of the time (the bench's record) x (1.8 V - 0.887 V) / 204.0 kOhm (Rfb at tt_27 from the sizing
       study's passives, X at VCM plus the comparator's trip point)
   * - VCM divider
     - 0.90
     - 1.8 V / 2 MOhm
   * - comparator
     - 12.36
     - its own bench's mean supply at tt_27, with the retimer's input as its load (the comparator's notes,
       "Results")
   * - feedback driver switching
     - 0.53
     - 194 fF x 1.8 V x 1.52 MHz: the kit puts half of each Rfb segment's body capacitance at either end, so
       88 fF at FEEDBACK swinging 1.8 V and 176 fF at the middle of Rfb swinging about half of that, 18 fF of
       extracted wiring at FEEDBACK, and 19.5 rising edges in 12.8 us
   * - sum
     - 16.01
     -

The bench's 17.03 uA lies 6 % above the sum, inside the 25 % asked for. The rest is the retimer's own switching
(its clock inverter toggles every period) and the comparator's current in the loop's own sequence of decisions,
which differs from its bench's.

tests/test_retiming.py runs the bench on the modulator's schematic at tt_27, retimed and with the retimer's two
clocked devices held on, so that the driver follows the SR latch directly. Retimed, the spread stays under
0.5 ns (0.036 ns, with 125 feedback edges in 256 periods). With the driver after the latch it reads 1.6 ns
(88 edges), which the 0.5 ns row catches. The plan expected several nanoseconds, and the case that asks for more
than 2 ns is kept as an expected failure. We have not measured the spread of Y at the decisions, which sets how
far the regeneration time can move. The same test checks, 5 ns before every falling edge of the window, that
DOUT is the complement of FEEDBACK.

Simulation cost
---------------

The cost of one clock period is the transient analysis time that ngspice's rusage reports, divided by the
periods run: benches/period_cost.py runs the supply bench's loop (VIN at VDD/2, trtol 1, 0.5 ns step limit) for
100 periods on one core, on the extracted modulator with every resistor segment, dummy and the retimer in place.

.. list-table:: Cost of one period, 100 periods, 0.5 ns step limit
   :header-rows: 1

   * - Extraction
     - Corner
     - Solver
     - Transient time per period (ms)
     - Time points per period
   * - capacitance only
     - tt_27
     - KLU
     - 224 (191 to 260)
     - 178
   * - capacitance only
     - tt_27
     - Sparse
     - 235 (204 to 280)
     - 179
   * - capacitance only
     - ss_m40
     - KLU
     - 193 (190 to 245)
     - 176
   * - capacitance only
     - ss_m40
     - Sparse
     - 214 (205 to 235)
     - 177
   * - wire resistance
     - tt_27
     - KLU
     - 887
     - 157
   * - wire resistance
     - tt_27
     - Sparse
     - 1,509
     - 157
   * - wire resistance
     - ss_m40
     - KLU
     - 848
     - 159
   * - wire resistance
     - ss_m40
     - Sparse
     - 1,582
     - 159

Each figure is ``python benches/period_cost.py NETLIST CORNER FOLDER --periods 100 [--klu]`` on the netlist of
``signoff extract``, capacitance only as configured, or with ``parasitics = "rc"`` for the modulator in a copy of
the configuration. The capacitance-only figures are the median of three runs at commit df2d247, each run alone,
with the range in parentheses. The wire-resistance figures are single runs at commit 478378a, two at a time. The
machine is shared, and one setting scattered by up to 37 % from run to run, so a difference under about a third
means little. With capacitance only the matrix has 347 equations and KLU gains nothing; with wire resistance KLU
nearly halves the cost.

Three more settings at tt_27, with KLU and a 2 ns step limit, show where the time goes (median of five runs
each, taken in turn at commit df2d247, about 114 time points per period): 154 ms per period with every device,
124 ms with the four dummies taken out of the netlist, and 68 ms with all 12 xhigh_po devices replaced by ideal
resistors and the dummies dropped. The resistors are about 86 ms of every period: about 7 ms for each of the
eight working segments and 7.5 ms for each dummy, which costs as much as a working segment. The plan's probe
found 2.8 ms per segment at 83 time points per period. The comparator, the retimer and the wiring are the other
68 ms. A check of the figures against the wall clock: the supply bench's 300 periods at tt_27 took 74 s of
ngspice's elapsed time in its first run, 247 ms per period with the model loading.

CI table
--------

The plan's CI table counted about 104,000 periods at 62 ms. Rebalanced with the records that the statistics
need (the sizing study's gain window of a sinc3 of 256, 766 periods per input, with no settling periods; the
sndr bench's 8 warm-up words and 32 words of 128 periods; the supply bench's 300 periods) and the cost measured
above, it reads:

.. list-table::
   :header-rows: 1

   * - Runs in one CI signoff
     - Clock periods each
     - Periods
     - Core-minutes at 154 ms
     - Core-minutes at 224 ms
   * - sndr, 9 corners
     - 40 x 128 = 5,120
     - 46,080
     - 118
     - 172
   * - gain, 9 corners, 30 Monte Carlo samples and the 9 runs of the Rfb fault
     - 2 x 766 = 1,532
     - 73,536
     - 189
     - 275
   * - linearity, 3 corners
     - 5 x 766 = 3,830
     - 11,490
     - 30
     - 43
   * - supply, 9 corners
     - 300
     - 2,700
     -
     - 10
   * - all
     -
     - 133,806
     -
     - 500

The cost per period is 154 ms at a 2 ns step limit and 224 ms at the supply bench's 0.5 ns, with capacitance
only and KLU at tt_27. No loop bench has been checked at 2 ns yet, and the plan warns that a coarse step can hide
comparator memory, so the 0.5 ns column is the one that holds until each bench's own check allows more. Either
way the table does not close on two cores. At 224 ms the loop benches alone would take about 250 minutes of a
two-core machine, and at 154 ms about 175 minutes, against 60 minutes for the whole of CI. The sndr bench alone
takes 118 to 172 core-minutes, before the d_cosim decimator adds its own cost. No record was cut below its
statistics to make it fit. The levers left are the cost of a period, where the 12 xhigh_po devices take over half
and the comparator's extracted devices most of the rest, and the step limit of each bench.

The supply bench is the only loop bench in CI so far. In ``signoff run signoff/modulator.toml`` at commit
838618c, its nine runs took 67 to 99 s each by ngspice's own clock, run side by side with the comparator's
runs on six cores of the eight-core machine.

The whole of ``.ci/run`` in a fresh clone at commit fd1657b, pinned to two cores with ``taskset -c 0,1`` and an
empty HOME, took 1,684 s (28 minutes) of wall time. That covered the virtual environment, the build, signoff's
extraction, 1,054 unit tests in 895 s, ``signoff run signoff/primitives.toml`` (SIGNOFF PASS) and ``signoff run
signoff/modulator.toml`` (SIGNOFF OPEN, with only the rows of signoff/pending failing), whose spec check with the
nine supply runs took 407 s. Other work ran on the machine's other cores meanwhile.
