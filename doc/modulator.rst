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
   * - both segments of Rfb drawn 20 % long
     - tests/faults/feedback_resistor_long.patch
     - the gain row, gain_error_pct

Each junction of a stub and a trunk has one via3, so the clock fault removes the whole via array at that point.
The first two were caught in ``signoff run signoff/modulator.toml`` at commit 838618c (faults: 5 of 5 items
passed, with the comparator's three), and all six in the run at commit 3ebe229 (6 of 6, 532 s). The long Rfb
reads a gain error of 20.6 to 21.3 % at the nine corners ("DC gain, offset and linearity").

Supply and the feedback edge
----------------------------

The supply bench (benches/supply.sp) holds VIN at VDD/2, starts X, Y and VCM at VDD/2, and runs 300 clock
periods at ``.option trtol=1`` with KLU and a step limit of one clock period, as every loop bench does. The
clock's edges are breakpoints, and trtol 1 sets the step around them. It prints the mean current drawn from VDD over
the last 256 whole periods (supply.idd_ua). Over the same window it records CLK, FEEDBACK, DOUT and VDD, and
benches/supply_edges.py finds, after each falling edge of CLK, the feedback node's mid-rail crossing in that
period. It prints the spread of these delays (supply.feedback_spread_ns), which our own row holds to 0.5 ns, their
largest value (supply.feedback_delay_ns), which our own row holds to 5 ns, the number of periods with an edge
(supply.feedback_edges), and the share of the window in which DOUT lies above mid-rail (supply.dout_density). The
spread alone cannot tell a feedback edge that follows the rising edge of CLK, a steady 25 ns after the fall, from
one that follows the falling edge, so the delay row ties the edge to its own clock edge. The script also compares
FEEDBACK's crossings with DOUT's period by period, because both come from the retimer after the same falling edge.
It refuses a record in which one of them toggles in a period and the other does not, in which either crosses
mid-rail twice in a period, or in which DOUT is high for less than 40 % or more than 60 % of the window, which at
a mid-scale input means a stuck loop. The first Newton attempt at the operating point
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

.. list-table:: From ``signoff run signoff/modulator.toml`` at commit 67f1422, capacitance-only extraction
   :header-rows: 1

   * - Corner
     - feedback_delay_ns
     - dout_density
   * - tt_m40
     - 1.247
     - 0.520
   * - tt_27
     - 1.168
     - 0.504
   * - tt_125
     - 1.120
     - 0.500
   * - ss_m40
     - 1.429
     - 0.520
   * - ss_27
     - 1.338
     - 0.509
   * - ss_125
     - 1.381
     - 0.507
   * - ff_m40
     - 1.080
     - 0.512
   * - ff_27
     - 1.014
     - 0.512
   * - ff_125
     - 0.946
     - 0.511

In that run the supply, the spread and the edges read as in the table above at every corner, to the last digit
printed. The feedback edge comes 0.95 to 1.43 ns after the falling edge of CLK, well inside the 5 ns of the delay
row, and DOUT is high for 50.0 to 52.0 % of the window. On the stand-in of tests/test_supply_bench.py, whose
flip-flops have a delay of 1.0 ns, the script reads 1.0 to 1.1 ns (the flip-flop's nanosecond and up to one 0.1 ns
step before the bridge sees CLK fall); clocked on the rising edge instead, the same stand-in reads 26.0 ns with a
spread under the 0.5 ns row, and fails only the delay row.

Both rows pass at every corner, the supply with 17.7 uA of margin at ff_125 against 40 uA. With the 0.5 ns step
limit that the bench had before (``signoff run`` at commit 838618c) every figure was within 0.06 uA, 0.005 ns
and one edge of these. At mid-scale the
loop settles into a limit cycle of 13 to 14 periods (runs of six or seven equal bits), so only about 40 of the
256 periods hold a feedback edge, and the idle tone lies near 1.5 MHz, far above the band. The sizing study's
numpy loop (poise_sigma.sizing.loop.simulate at the chosen values with the divider and the decoupling, VIN at
0.9 V, 300 periods from mid-scale, the last 256 counted) gives the same kind of cycle, 10 to 12 periods long,
with 47 edges for a trip point of -12.5 mV and 51 edges for none. The modulator's schematic seemed to behave
otherwise. In the supply bench at ngspice's default reltol it toggled in about every other period at tt_27 (125
edges in 256 periods with the 0.5 ns step limit, 171 with the one-period step limit), but at reltol 1e-4 it sits
in a limit cycle as well (32 edges). The schematic's comparator decides wrongly up to several millivolts from its
trip point at the loop's settings (the comparator's notes, "Decisions near the trip point"), so the toggling
came from the simulator's settings and not from the circuit. Wherever the schematic runs in a loop, it runs at
reltol 1e-4 (see "Settings of the loop benches").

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

tests/test_retiming.py runs the bench on the modulator's schematic at tt_27 and reltol 1e-4, retimed and with
the retimer's two clocked devices held on, so that the driver follows the SR latch directly. Retimed, the spread
stays under 0.5 ns (0.035 ns, 32 feedback edges in 256 periods, 13.25 uA). With the driver after the latch it
reads only 0.130 ns (51 edges, 13.70 uA), so the 0.5 ns row does not catch the driver after the latch at
mid-scale. The delay row does: the feedback edge then follows the decision on the rising edge of CLK, and its
largest delay after the falling edge is 26.26 ns against 0.40 ns retimed. In the limit cycle Y lies far from the trip point at nearly every decision, and the regeneration time
hardly moves. At ngspice's default reltol the same case read 1.6 ns with the 0.5 ns step limit and 5.1 ns with
the one-period step limit, because the comparator then took decisions near its trip point that it should not
have taken. Both cases that ask for a spread above 1 ns and above 2 ns are kept as expected failures, and the
feedback-spread row is no guard against this fault at mid-scale; the delay row is. A stimulus that gives the comparator small
inputs, such as the sndr bench's sine, may show the fault, but that has not been tried. The figures come from ``tests/test_retiming.py``'s ``spread()`` at commit
6b7eb66, and the two delays from the same function at commit 67f1422. The same test checks, 5 ns before every falling edge of the window, that DOUT is the complement of
FEEDBACK.

DC gain, offset and linearity
-----------------------------

The gain bench (benches/gain.sp) runs the loop twice in one ngspice session, with VIN at 25 % and then at 75 % of
VDD. Each run starts from X, Y and VCM at VDD/2 (``.ic``), and ``alterparam`` with ``reset`` moves VIN between
them, so a Monte Carlo sample keeps its mismatch for both inputs. Each run records CLK, DOUT, VIN and VDD for
383 rising edges of CLK. benches/dc_post.py takes DOUT at every rising edge, as the decimator will, drops the
first bit (it comes before any decision has reached DOUT), and weights the next 382 bits by one word of a sinc3
of 128 (poise_sigma/sizing/dc.py). That is the values file's CI window ([gain_bench.ci]), with no settling
periods. The level at each input is the filtered bit density times VDD, so

.. math::

   \text{gain} = \frac{(d_{75} - d_{25})\,V_{DD}}{V_{IN,75} - V_{IN,25}}

with the inputs and VDD read from the record. The bench prints gain.gain_error_pct, the magnitude of the gain less
one in percent, and gain.offset_mv, the line's output at VDD/2 less VDD/2, referred to VIN. A DOUT of the wrong
sense gives a gain near -1 and reads about 200 %. The linearity bench (benches/linearity.sp) does the same at
the sizing study's five inputs, 10, 25, 50, 75 and 90 % of VDD, and prints linearity.inl_pct, the largest
distance of the five levels from their least-squares line in percent of VDD. Both run at the settings of every
loop bench (trtol 1, KLU, a step limit of one period, ``noopiter``).

.. list-table:: Gain bench over the corners, from ``signoff run signoff/modulator.toml`` (commit 3ebe229), capacitance-only extraction
   :header-rows: 1

   * - Corner
     - gain.gain_error_pct
     - gain.offset_mv
   * - tt_m40
     - 0.497
     - 16.0
   * - tt_27
     - 0.570
     - 18.5
   * - tt_125
     - 0.703
     - 20.3
   * - ss_m40
     - 0.665
     - 15.7
   * - ss_27
     - 0.720
     - 18.9
   * - ss_125
     - 0.862
     - 20.0
   * - ff_m40
     - 0.381
     - 18.2
   * - ff_27
     - 0.567
     - 19.7
   * - ff_125
     - 0.685
     - 20.5
   * - 30 samples at tt_27
     - 0.379 to 0.918 (mean 0.582, sigma 0.126)
     - 2.0 to 35.8 (sigma 7.6)

Every gain is above one, by 0.38 to 0.86 %, against the 2 % row. The worst corner is ss_125, not the ff_125 that
the plan expected. The sizing study put the systematic error at 0.29 % at most, and 0.2 % for the driver on top.
With the ratio's 3 sigma of 0.35 % and the window's 0.27 % added to the worst corner, the sum is 1.48 %, which
leaves 0.52 % of margin. The Monte Carlo's sigma of 0.126 % lies near the pair's ratio sigma of 0.109 to 0.115 %
(the resistor pair's notes), as it should when the ratio of Rin and Rfb sets the spread. The offset is about
twice the comparator's trip point of -8 to -10 mV with the sign turned, as the charge balance predicts for Rin
equal to Rfb. Its sigma of 7.6 mV compares with 6.5 mV for twice the input pair's offset sigma (the input pair's
notes); the divider's own mismatch moves VCM as well, and we have not split the two. The spec run was made on the working
tree that became commit 3ebe229, with the same decks, netlists and layout, and every record was read again with
benches/dc_post.py at 3ebe229 with the same figures. Each gain run took 62 to 79 s with eight runs side by side
(ngspice's elapsed time), and the spec group 529 s on eight cores.

The window
~~~~~~~~~~

The sizing study found that a sinc3 of 128 from X, Y and VCM at VDD/2 needs no settling and resolves the gain to
0.27 % over every start that it searched, on the numpy loop. ``python benches/gain_window.py NETLIST CORNER
FOLDER --periods 3000`` checks this on the extracted loop. It runs the gain deck for 3,000 periods at each input,
takes the CI window at every start, and compares its gain with that of one sinc3 window over the whole record
(2,998 periods), which resolves the gain far more finely. It fails when the window misses that gain by more than
the values file's resolution at the bench's start or at any start in the first half of the record.

.. list-table:: ``gain_window.py`` on the extracted modulator, commit 3ebe229 (``--reuse`` of runs of the same deck)
   :header-rows: 1

   * - Corner
     - Gain error of the long window
     - Window's error at the bench's start
     - Worst over the first 1,310 starts
   * - tt_27
     - +0.529 %
     - 0.041 %
     - 0.041 % (start 0)
   * - ss_m40
     - +0.612 %
     - 0.053 %
     - 0.053 % (start 0)
   * - ff_125
     - +0.649 %
     - 0.036 %
     - 0.076 % (start 1,158)

The window holds at all three corners, with a fifth of its budget used, so the bench takes no settling periods.
Each long run took 485 to 514 s of ngspice's elapsed time.

Linearity
~~~~~~~~~

.. list-table:: Linearity bench, from the same ``signoff run``; a stretch row at three corners
   :header-rows: 1

   * - Corner
     - linearity.inl_pct
     - Densities at 10, 25, 50, 75 and 90 % of VDD
   * - tt_27
     - 0.067
     - 0.10772, 0.25892, 0.51028, 0.76177, 0.91421
   * - ss_m40
     - 0.028
     - 0.10555, 0.25714, 0.50873, 0.76047, 0.91179
   * - ff_125
     - 0.041
     - 0.10802, 0.25977, 0.51099, 0.76319, 0.91439

All three lie far inside the 0.4 % of full scale. The windows at 10 % and 90 % have not been checked against long
runs the way the gain's have; the numpy loop's densities below differ between its CI window and its long run by
0.0007 at most, or 0.07 % of full scale. Each linearity run took 150 to 156 s.

Both extractions
~~~~~~~~~~~~~~~~

``make extracted-rc`` extracts the modulator with wire resistance as well (signoff/modulator_rc.toml, used by no
sign-off). The gain deck at tt_27, at the bench's settings, gives:

.. list-table:: Gain bench at tt_27 on both extractions, commit 3ebe229
   :header-rows: 1

   * - Extraction
     - gain_error_pct
     - offset_mv
     - Elapsed time
   * - capacitance only
     - 0.570
     - 18.5
     - 61 s
   * - with wire resistance
     - 0.161
     - 17.7
     - 168 s

Wire resistance lowers the gain error by 0.41 % at tt_27. On this extraction the window does not hold.
``gain_window.py`` on build/extracted_rc/modulator.spice at tt_27 (3,000 periods, commit 3ebe229) gives a long
gain error of +0.229 %, and the window's error is 0.068 % at the bench's start but reaches 0.486 % at start 1,266,
with 110 of the first 1,310 starts beyond the 0.27 % budgeted. The density at 75 % of VDD wanders by about 0.003
between windows there, where the capacitance-only loop keeps within 0.001. So the two extractions differ by
about 0.34 % in their long gains, and the CI window resolves the gain of the second to about 0.5 % only. The
settings of that run were not checked against reltol 1e-4. Both figures lie inside the 2 % row, and with a window
error of 0.49 % the worst corner's sum comes to 1.70 %, but the budget line of 0.27 % is not met on this
extraction; it stands on signoff/pending. Wire resistance costs 2.8 times the time per period here, and sign-off keeps the
capacitance-only extraction, whose gain error is the larger of the two.

Beside the numpy loop
~~~~~~~~~~~~~~~~~~~~~

``python benches/loop_comparison.py`` reads the extracted modulator's xhigh_po segments between VIN, FEEDBACK, X,
Y, VCM, VDD and VSS and its MiM capacitors, and measures them by an operating-point and an AC run under each
corner's own header, on the device lines as they stand in the netlist (benches/sizing/passives.sp). C1, C2 and the
decoupling add the extracted wiring on their nets. It then runs the sizing study's numpy loop with those values,
the resistors' body capacitance, the VCM divider and the decoupling, at the loop's delay of half a period and the
comparator's trip point from its decision sweep at the bench's settings, with the gain bench's own protocol (from
VDD/2, first bit dropped, the CI window) and over a long run of 18,000 periods after 2,000. The tables below are its
output, committed with the command that wrote them.

.. include:: modulator/loop_comparison.rst

.. list-table:: Gain error and offset, extracted modulator in ngspice against the numpy loop (CI window)
   :header-rows: 1

   * - Corner
     - ngspice gain error
     - numpy gain error
     - ngspice offset
     - numpy offset
   * - tt_27
     - +0.570 %
     - +0.160 %
     - 18.5 mV
     - 18.2 mV
   * - ss_m40
     - +0.665 %
     - +0.448 %
     - 15.7 mV
     - 16.0 mV
   * - ff_125
     - +0.685 %
     - +0.041 %
     - 20.5 mV
     - 17.8 mV

The offsets agree within 0.3 mV at tt_27 and ss_m40 and within 2.7 mV at ff_125, so the trip point and the
charge balance hold. The INL at tt_27 reads 0.067 % in ngspice and 0.052 % in the numpy loop. The gains do not
agree. The extracted loop's gain error is 0.22 to 0.64 % higher at all three corners, and it is higher than the
sizing study's range of -0.23 to +0.29 % at every one of the nine corners. The numpy loop leaves out the driver's
on-resistance in series with Rfb, for which the plan budgets 0.2 %, the comparator's kickback and input
capacitance at Y and VCM, the retimer's delay beyond half a period and the xhigh_po's dependence on its bias (Rfb is 0.048 % lower with
FEEDBACK at 1.8 V than at 0 V in ngspice's operating point), and it counts the wiring's coupling as capacitance to
ground. Which of these carries the rest has not been traced. Every mean current that the comparator draws from or
pushes into Y flows through R2 and moves X against Y, so its kickback is a first candidate. R2 and the divider
measure 7.7 % above the values file at tt_27, because the sizing study scales the narrow segments from the wide
ones by width alone; that stands on signoff/pending.

The long Rfb
~~~~~~~~~~~~

The planted fault tests/faults/feedback_resistor_long.patch draws both of Rfb's segments 20 % long in the
modulator's generator, so Rfb over Rin becomes 1.212 instead of 1.010. The charge balance gives a gain of Rfb
over Rin less (1 + Rfb/Rin) times the movement of X with VIN. At tt_27 the good loop's gain of 1.0057 puts that
movement at 0.0021, so the fault's hand value is 1.212 - 2.212 x 0.0021 = 1.207, a gain error of about 20.7 %.
The fault's runs read:

.. list-table:: The long-Rfb fault in the same ``signoff run``
   :header-rows: 1

   * - Corners
     - gain_error_pct, in the corners' order
   * - tt_m40, tt_27, tt_125
     - 20.63, 20.70, 21.03
   * - ss_m40, ss_27, ss_125
     - 20.84, 21.10, 21.28
   * - ff_m40, ff_27, ff_125
     - 20.67, 20.67, 20.81

so the gain row catches it by a factor of ten. A divider resistor drawn long would only move VCM, which the
slope cancels, so the fault is drawn in Rfb.

SNDR and THD
------------

The sndr bench (benches/sndr.sp, the decimator's notes, "In the sndr bench") records 40 words of the co-simulated
decimator from power-on. Its post script, benches/sndr_post.py, takes the values file's 8 warm-up words off and
puts the other 32 through the sizing study's coherent, unwindowed FFT (poise_sigma/sizing/spectrum.py). The tone
lies at bin 1 and the 20 kHz band holds bins 1 to 4, so SNDR is the tone against bins 2 to 4 and THD is
harmonics 2 to 4 against the tone. With no other bin in the band, the short form's SNDR equals -THD. The script
prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - sndr.sndr_db
     - SNDR of the 32 words in the 20 kHz band
     - sndr_db, at least 40 dB
   * - sndr.thd_dbc
     - harmonics 2 to 4 against the tone
     - thd_dbc, at most -40 dBc
   * - sndr.tone_dbfs
     - the tone against a full-scale sine; -6.06 dBFS by hand (half scale, less the sinc3's droop of 0.04 dB)
     -
   * - sndr.settle_words
     - words from power-on until the record has settled
     - our own, at most 8
   * - sndr.model_gap_db
     - how far SNDR lies below the least of 16 runs of the numpy loop, zero inside or above them
     - our own, at most 5 dB
   * - sndr.noise_gap_db
     - the noise of decimated bins 5 to 16, above the band (33 to 128 in the long form), against the median of
       the same 16 runs, in dB, signed
     - our own, at most 4.5 dB
   * - sndr.model_sndr_least_db, _median_db, _most_db, model_thd_median_dbc
     - the 16 runs' SNDR and THD
     -
   * - sndr.model_rin, model_rfb, model_r2, model_c1, model_c2
     - the R and C that the numpy loop took, in Ohm and F
     -

Settled is judged on the whole record of 40 words: a least-squares fit of DC, the tone and harmonics 2 to 4 to
the record's later half (at least one cycle of the tone) is carried back over every word, and the record has
settled from the first word after which every word lies within 1 % of full scale of the fit. The sinc3 alone
takes two words to fill, so an ideal loop reads 2.

Results in CI
~~~~~~~~~~~~~

.. list-table:: The sndr bench in the two-core ``.ci/run`` at commit c114f1a
   :header-rows: 1

   * - Corner
     - sndr_db
     - thd_dbc
     - tone (dBFS)
     - settle_words
     - model_gap_db
     - noise_gap_db
     - numpy SNDR, 16 runs (dB)
     - ngspice's elapsed time (s)
   * - tt_m40
     - 63.9
     - -63.9
     - -6.02
     - 4
     - 1.03
     - -3.20
     - 65.0 to 71.6
     - 280
   * - tt_27
     - 67.2
     - -67.2
     - -6.01
     - 4
     - 0
     - -3.74
     - 65.0 to 71.6
     - 272
   * - tt_125
     - 62.4
     - -62.4
     - -6.01
     - 4
     - 2.74
     - +0.21
     - 65.1 to 70.7
     - 262
   * - ss_m40
     - 65.0
     - -65.0
     - -6.01
     - 5
     - 0
     - -0.13
     - 62.0 to 70.3
     - 292
   * - ss_27
     - 65.2
     - -65.2
     - -6.00
     - 5
     - 0
     - -0.91
     - 62.0 to 70.5
     - 259
   * - ss_125
     - 66.7
     - -66.7
     - -6.00
     - 4
     - 0
     - -0.63
     - 62.0 to 70.5
     - 242
   * - ff_m40
     - 64.0
     - -64.0
     - -6.03
     - 4
     - 0
     - -1.62
     - 58.3 to 64.9
     - 287
   * - ff_27
     - 63.2
     - -63.2
     - -6.02
     - 3
     - 0
     - -1.45
     - 58.3 to 64.9
     - 289
   * - ff_125
     - 65.2
     - -65.2
     - -6.02
     - 3
     - 0
     - -1.62
     - 58.3 to 64.9
     - 288

Every row holds at all nine corners: SNDR 62.4 to 67.2 dB against the 40 dB row, THD the same with its sign,
settle_words 3 to 5 against the 8 words dropped, and word_mismatches 0. The tone reads -6.00 to -6.03 dBFS
against -6.06 dBFS by hand, so the words' scale holds to 0.06 dB. The bench lies inside the numpy loop's spread at
seven corners and 1.03 and 2.74 dB below its floor at tt_m40 and tt_125, inside the 5 dB that correct loops show.
Its noise above the band lies 3.7 dB under the spread's median to 0.2 dB over it. At the three tt corners the
numpy loop is nearly the same loop, because ngspice gives xhigh_po no temperature coefficient, while the
extracted loop's SNDR moves from 62.4 to 67.2 dB, within the short form's scatter: the 16 runs of one loop span
5.6 to 6.6 dB there.

The numpy loop
~~~~~~~~~~~~~~

One 32-word record of a correct loop scatters by 10 dB and more with the comparator's trip point and the sine's
start phase (finding S2 of the plan's review), so the bench is held against a spread, not a figure. At the run's
corner the post script finds the loop's resistors and MiM capacitors in the run's netlist and measures them by
the operating-point and AC run of benches/loop_comparison.py under the corner's own header (finding R8). xhigh_po
reads 1.15 times its tt_27 value at ss_m40 and 0.85 times at ff_125 there, its process corners alone, since
ngspice applies no temperature coefficient to it (signoff/pending, sizing:xhigh_po_temperature). It then runs the sizing study's numpy loop with
those values, the resistors' body capacitance, the VCM divider and the decoupling, at the loop's delay of half a
period (findings S4 and S7), from 0 V like the bench, on the same 40 words: 16 runs, the trip point at -20, -13,
-6 and +1 mV from VCM (the extracted comparator trips near -9 mV) each at start phases of 0, 90, 180 and 270
degrees. The passives run and the 16 runs add about half a second to the post script.

tests/test_sndr_model.py holds the loop's Rin, Rfb and R2 at ss_m40 and ff_125 against a DC run of the same
device lines with 1 uA forced through them, within 1 % (they agree within 0.05 %: Rin 229,991 against 230,087
Ohm at ss_m40, 169,985 against 170,058 Ohm at ff_125), and the post script's runs against runs made with the
sizing study's own sine and spectrum code.

The two rows' limits come from how far correct loops fall from the 16 runs. ``python3 benches/sndr_spread.py``
(commit ec0dc4b, 29 s on one core) runs the same loop 256 more times at each corner, with the trip point drawn
from -20 to +1 mV and the start phase from 0 to 360 degrees (seed 7), and measures each draw as the bench is
measured (tests/test_sndr_spread.py runs it on a few draws):

.. list-table:: Draws of a correct numpy loop against the 16 runs, ``benches/sndr_spread.py`` at commit ec0dc4b
   :header-rows: 1

   * - Corner
     - 16 runs' SNDR (dB)
     - 256 draws' SNDR (dB)
     - Draws below the 16 runs' least
     - Most below (dB)
     - Draws' noise gap (dB)
     - Draws' settle_words, most
   * - tt_m40, tt_27
     - 65.0 to 71.6
     - 60.1 to 77.3, 60.9 to 77.0
     - 24 %, 23 %
     - 4.84, 4.11
     - -5.14 to +3.31, -3.95 to +4.08
     - 5
   * - tt_125
     - 65.1 to 70.7
     - 61.1 to 76.0
     - 26 %
     - 4.00
     - -3.12 to +3.36
     - 5
   * - ss_m40, ss_27, ss_125
     - 62.0 to 70.3, 62.0 to 70.5, 62.0 to 70.5
     - 60.6 to 81.5, 59.8 to 76.5, 57.8 to 78.4
     - 7 %, 9 %, 7 %
     - 1.39, 2.24, 4.27
     - -4.17 to +3.49, -4.67 to +2.96, -4.06 to +3.00
     - 6
   * - ff_m40, ff_27, ff_125
     - 58.3 to 64.9
     - 57.5 to 69.9, 57.5 to 69.8, 57.3 to 68.2
     - 2 %, 1 %, 2 %
     - 0.81, 0.79, 1.03
     - -6.73 to +2.14, -5.59 to +2.02, -5.56 to +1.79
     - 4

A correct loop falls below the 16 runs' least in up to a quarter of its starts, by at most 4.84 dB in 2,304
draws, so model_gap_db is held at 5 dB. Its noise above the band lies at most 4.08 dB over the 16 runs' median,
so noise_gap_db is held at 4.5 dB. Bins 5 to 16 hold 12 bins, 23 degrees of freedom, against 3 for SNDR, which
is why the noise gap is the sharper of the two. The noise gap has no lower limit: a loop quieter than the model
loses nothing, and the figure is signed (the bench lists it in as_printed, since signoff otherwise fails a figure
that meets a lone upper limit only by being negative). A draw of other seeds is a score of these limits, not a
gate. A loss of a few dB can hide in the short form's scatter, so the long form below is where the agreement of
SNDR and THD with the numpy loop is judged.

The warm-up words
~~~~~~~~~~~~~~~~~

From power-on C2 charges through R2 alone, so the loop takes 3 to 5 words to settle, longest at ss_m40, and the
sinc3 two more (finding R2). tests/cases/sndr_words_ss_m40.txt holds the 40 words of ``signoff sim
signoff/modulator.toml sndr --corner ss_m40`` on the working tree that became commit ec0dc4b (written by the post
script's ``--write-words``). With the 8 warm-up words dropped they read 65.0 dB and settle_words 5. The first 32 words,
with the warm-up kept, read 5.1 dB, far below the 40 dB row, and the spectrum code's ``settled()`` refuses that
record and the one that drops only 2 words (tests/test_sndr_warmup.py).

The same file shows the settling test's weakness. Word 4 lies 1.37 % of full scale off the fit of all 40 words,
but 0.97 % off the fit of the first 36, so ``settled()`` takes words 4 to 35 as settled, and they read 44.1 dB
against 65.0 dB. A 1 % threshold is loose beside a 65 dB record, whose noise is about 0.05 % of full scale. That
case stays in the tests as a listed miss (an expected failure). The bench itself judges settle_words on its whole
record, which reads 5 there, and drops 8.

The warm-up stays at 8 words. The extracted loop settles within 3 to 5 words at the nine corners, which would
allow 7, but the numpy loop's draws at the ss corners settle within 6 (the draws' table above), and 6 plus the
two words of margin is 8.

The long form
~~~~~~~~~~~~~

``make sndr-long`` runs the same deck with the sizing study's long form, 8 warm-up words and 256 words with the
tone at bin 7 (4,272.46 Hz), so the band holds bins 1 to 32 and the noise has 31 bins besides the tone: 33,793
clock periods, about 33 minutes of ngspice per corner. It runs outside CI. The numpy loop's 16 runs are made on
the same record length, with the same R and C, trip points and start phases as in CI. The table and the spectra
below are its output (benches/sndr_runs.py with ``--out doc/modulator``), committed with the line that names the
command and commit.

.. include:: modulator/sndr_long.rst

The runs were made on the working tree that became commit ec0dc4b, four side by side on an eight-core machine
(1,796 to 2,085 s of ngspice's elapsed time a corner, 53 to 62 ms per period), and read again with ``--reuse``
at commit 652f9a3. Across the nine corners the extracted modulator reads 60.8 to 67.7 dB. It lies inside the
numpy loop's 16 runs at seven corners and 0.04 dB (tt_27) and 0.44 dB (tt_125) below their least, and from
1.95 dB under their median SNDR (tt_125) to 3.05 dB over it (ss_m40). Its noise above the band, bins 33 to 128, lies 1.75 dB under to 0.12 dB
over their median. THD reads -62.2 to -72.9 dBc against the runs' medians of -63.2 to -71.7 dBc: within 1.3 dB at the ff
corners, 1.5 to 4.3 dB better at the ss corners, and 2.0 to 4.6 dB worse at the tt corners, still 26 dB inside
the -40 dBc row. Both loops read least at the ff corners (60.8 to 61.2 dB against
medians of 61.9 to 62.0 dB), where R1C1 and R2C2 are shortest. So the extracted modulator's SNDR agrees with the
numpy loop at every corner, and its THD within 5 dB, with the extra distortion at the tt corners not traced. The
settled words were reached after 3 to 5 words, as in the short form.

With the warm-up words kept, the first 256 words read 11.8 to 14.7 dB at the nine corners (12.2 dB at ss_m40,
printed by ``--keep-warmup`` in the same run), against 60.8 to 67.7 dB with them dropped.

The spectra show the extracted modulator's words and the numpy run of median SNDR at tt_27 and at ff_27, the
corner of least SNDR; the line marks the 20 kHz band.

.. image:: modulator/sndr_long_tt_27.png

.. image:: modulator/sndr_long_ff_27.png

Both extractions and finer settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/sndr_runs.py FOLDER --form short --corners tt_27`` runs the CI's deck outside signoff, with
``--netlist build/extracted_rc/modulator.spice`` on the extraction with wire resistance and with ``--finer`` at a
step limit of 5 ns and reltol 1e-4, ten times finer than the bench's 50 ns and ngspice's default of 1e-3. The
runs below were made on the working tree that became commit ec0dc4b, one beside five others on an eight-core
machine, and read again with ``--reuse`` at commit c114f1a.

.. list-table:: The sndr bench at tt_27 (short form)
   :header-rows: 1

   * - Extraction
     - Settings
     - sndr_db
     - model_gap_db
     - noise_gap_db
     - ngspice's elapsed time
   * - capacitance only
     - the bench's
     - 67.18
     - 0
     - -3.74
     - 272 s (in the two-core CI at c114f1a)
   * - capacitance only
     - step limit 5 ns, reltol 1e-4
     - 67.29
     - 0
     - -1.37
     - 614 s
   * - with wire resistance
     - the bench's
     - 56.74
     - 8.23
     - +9.80
     - 908 s
   * - with wire resistance
     - step limit 5 ns, reltol 1e-4
     - 65.39
     - 0
     - -1.84
     - 1,412 s

On the capacitance-only extraction, which sign-off simulates, the finer settings move SNDR by 0.1 dB, so the
bench's settings hold there, as they held for the sine record at four start phases ("Settings of the loop
benches"). On the extraction with wire resistance they do not. At the bench's settings that netlist reads 10 dB
less, with 9.8 dB more noise above the band than the numpy loop, which would fail both of our gap rows, and at the
finer settings it reads 65.4 dB, inside the numpy spread, 1.9 dB from the capacitance-only figure. So the loss is
the simulator's, as with the schematic at the default reltol: the extracted wiring adds nodes of a few ohms and
femtofarads at the comparator, and at the bench's tolerances its decisions near the trip point go wrong. The two
finer runs' decisions part at period 254, as two runs of one loop do. Every loop run of the wire-resistance
extraction therefore needs the finer settings, and the gain window's miss on that extraction (signoff/pending,
study:gain_window_rc), run at the bench's settings, may be the same effect; it was not run again. Its wiring
is not of a few ohms everywhere: the extraction writes VDD and VSS as meshes with branches of up to 60 MOhm and
the comparator's tail and the clock with branches of 5 to 225 kOhm, but the effective resistance from the port
to any device terminal is at most 42 Ohm on X, 93 Ohm on Y, 114 Ohm on VCM, 290 Ohm on VSS, 421 Ohm on CLK and
457 Ohm on the comparator's tail (by a solve of each net's resistor mesh, a check made here and not kept). The
four runs were made under different loads (the CI's beside one other run, the rest beside five or six), so
their times compare only roughly.

Crossing study
--------------

Outside CI, the supply bench runs at the seven crossings of the crossing study (study/corners.toml, see the
comparator's notes, "Crossing study"), and the gain bench and the sndr bench's short form at the three that move
the loop's time constants most: slow and cold at 1.62 V and the two passive crossings, where the resistors and
capacitors move against the transistors. ``make crossings`` writes the table below.

.. crossing study table modulator: written by study/crossings.py tables, not by hand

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
   * - supply_current_ua
     - at most 40 uA
     - 9.453
     - 16.88
     - 26.4
     - 16.89
     - 17.76
     - 19.01
     - 15.23
     - 26.4 (ff_m40_1v98)
     - met
   * - feedback_spread_ns
     - at most 0.5 ns
     - 0.6319
     - 0.0937
     - 0.1493
     - 0.1563
     - 0.2869
     - 0.2575
     - 0.0384
     - 0.6319 (ss_m40_1v62)
     - missed
   * - feedback_delay_ns
     - at most 5 ns
     - 2.088
     - 1.17
     - 0.8354
     - 1.351
     - 1.102
     - 1.268
     - 1.091
     - 2.088 (ss_m40_1v62)
     - met
   * - gain_error_pct
     - at most 2 %
     - 0.605
     -
     -
     - 0.7024
     - 0.566
     -
     -
     - 0.7024 (ss_125_passives_low)
     - met
   * - sndr_db
     - at least 40 dB
     - 63.55
     -
     -
     - 61.65
     - 68.89
     -
     -
     - 61.65 (ss_125_passives_low)
     - met
   * - thd_dbc
     - at most -40 dBc
     - -63.55
     -
     -
     - -61.65
     - -68.89
     -
     -
     - -61.65 (ss_125_passives_low)
     - met
   * - word_mismatches
     - at most 0
     - 0
     -
     -
     - 0
     - 0
     -
     -
     - 0 (ss_m40_1v62)
     - met
   * - settle_words
     - at most 8
     - 5
     -
     -
     - 3
     - 5
     -
     -
     - 5 (ss_m40_1v62)
     - met
   * - model_gap_db
     - at most 5 dB
     - 0
     -
     -
     - 0
     - 0
     -
     -
     - 0 (ss_m40_1v62)
     - met
   * - noise_gap_db
     - at most 4.5 dB
     - -0.4631
     -
     -
     - -2.769
     - -3.208
     -
     -
     - -0.4631 (ss_m40_1v62)
     - met

Runs at commit dfae75f, each from the project's root:

- ``signoff sim study/modulator.toml supply --corner ss_m40_1v62,ff_125_1v62,ff_m40_1v98,ss_125_passives_low,ff_m40_passives_high,sf_27,fs_27 --samples 0 --out build/crossings/modulator_supply``
- ``signoff sim study/modulator.toml gain --corner ss_m40_1v62,ss_125_passives_low,ff_m40_passives_high --samples 0 --out build/crossings/modulator_gain``
- ``signoff sim study/modulator.toml sndr --corner ss_m40_1v62,ss_125_passives_low,ff_m40_passives_high --samples 0 --out build/crossings/modulator_sndr``

.. end of crossing study table modulator

The loop holds every row at every crossing it ran but one. At ss, -40 C and 1.62 V the feedback edge spreads by
0.632 ns against our 0.5 ns row, while its largest delay (2.09 ns) stays inside the 5 ns row. The comparator
misses its own row at the same crossing (the comparator's notes, "At the slow-cold crossing"), and its slow
decisions near the trip point are the likely cause of the spread, which is not traced here. The miss stays on
signoff/pending (study:feedback_spread_crossing). The supply peaks at 26.4 uA at ff, -40 C and 1.98 V, and with
low passives at ss and 125 C the gain error reaches 0.70 % and the SNDR falls to 61.6 dB, with every word equal
to the model's.

The kit's classic library
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's corners load the kit's combined library, in which xhigh_po's body is an expression of its voltage and
ngspice applies no tc1 or tc2 to it: one 5.73 um segment reads 100 kOhm at -40, 27 and 125 C. The classic library
puts the coefficients on the instance. study/classic.py runs the gain bench and the sndr bench's short form on the
extracted modulator with the classic library's sections in place of the combined library's, in decks of its own
outside signoff, at ss_m40 and at ff_125, 1.8 V. The extraction names the sized devices res_xhigh_po_5p73 and
res_xhigh_po_0p69, which in the classic library take the temperature coefficients but keep a fixed sheet
resistance and the high_po corner term, so the res corner moves them by about 0.5 % only. With ``--generic`` the
script writes each as the generic xhigh_po of its width, which takes both, so that the resistors reach the classic
card's 1.28 and 0.75 of nominal. These are not the ends of the combined card: the classic generic body carries tc1
of -1.47e-3 on its instance, the combined card's body -1.47e-3 - 5e-7 x rsheet, whose hand values in the resistor
pair's notes (Results) are 1.359 at ss_m40 and 0.676 at ff_125. The loop was not run at those ends. The generic
factor is held against the classic card by hand in tests/test_classic.py: 1.27712 against 1.27720 at ss_m40 and
0.74957 against 0.74959 at ff_125, each over tt_27 under the classic library (the test's passives runs on the tree
of 8946ca0). Each segment below is read at 0.9 V with 10 mV across it, the MiM unit by AC at 1 kHz,
each against the combined library at tt_27 (99.999 kOhm, 1,077.343 kOhm and 623.04 fF).

.. list-table::
   :header-rows: 1

   * - Part
     - Corner
     - combined
     - classic, as extracted
     - classic, generic
   * - 5.73 um segment, 283.74 um
     - ss_m40
     - 1.150
     - 1.107
     - 1.278
   * - 5.73 um segment, 283.74 um
     - ff_125
     - 0.850
     - 0.869
     - 0.750
   * - 0.69 um segment, 341.68 um
     - ss_m40
     - 1.150
     - 1.065
     - 1.278
   * - 0.69 um segment, 341.68 um
     - ff_125
     - 0.850
     - 0.777
     - 0.750
   * - MiM unit
     - ss_m40
     - 1.127
     - 1.127
     -
   * - MiM unit
     - ff_125
     - 0.880
     - 0.879
     -

.. list-table::
   :header-rows: 1

   * - Corner
     - Library
     - gain_error_pct (at most 2)
     - SNDR, dB (at least 40)
     - THD, dBc (at most -40)
     - word mismatches
     - settle_words (at most 8)
   * - ss_m40
     - combined
     - 0.665
     - 65.05
     - -65.05
     - 0
     - 5
   * - ss_m40
     - classic, as extracted
     - 0.146
     - 67.36
     - -67.36
     - 0
     - 4
   * - ss_m40
     - classic, generic
     - 0.482
     - 62.80
     - -62.80
     - 0
     - 5
   * - ff_125
     - combined
     - 0.685
     - 65.24
     - -65.24
     - 0
     - 3
   * - ff_125
     - classic, as extracted
     - 0.154
     - 61.31
     - -61.31
     - 0
     - 3
   * - ff_125
     - classic, generic
     - 0.097
     - 65.86
     - -65.86
     - 0
     - 3

The loop holds every row it was run against in all three cases. The sndr rows model_gap_db and noise_gap_db need
the numpy loop, whose R and C the post script measures under the combined library, so the classic runs leave them
out. One short record scatters by several dB with its start (the sizing study's spread), so the SNDR's moves of 2
to 4 dB between libraries show no trend. With ``--library combined`` the same decks give signoff's figures exactly
at ss_m40 (gain and sndr) and at ff_125 (gain), so the differences come from the library alone. The combined rows
come from ``signoff sim signoff/modulator.toml gain sndr --corner ss_m40,ff_125 --samples 0``, the classic rows
from ``python study/classic.py BENCH CORNER --netlist build/classic_extract/netlists/modulator.spice --folder
FOLDER`` with and without ``--generic``, on the netlist of ``signoff sim signoff/modulator.toml gain --corner
ss_m40 --samples 0 --out build/classic_extract``, all on the code of commit b936b66 with study/classic.py as it was
committed in c18071f. A gain run took 34 to 53 s of ngspice's elapsed time and an sndr run 249 to 363 s. Since
signoff's corners cannot show the coefficient, sizing:xhigh_po_temperature stays on signoff/pending as a 'tool:'
row with these runs standing in.

Settings of the loop benches
----------------------------

Every loop bench runs at ``.option trtol=1``, KLU and a step limit of one clock period. The comparator decides in
the first half nanosecond after the rising edge of CLK, where 1 mV at Y is only a few millivolts between the latch
nodes, so a truncation error of that size can decide a small input. At the loop's settings the extracted
comparator alone decides wrongly over a band of 1.5 to 3.25 mV near its trip point at tt_27, tt_125 and ss_m40,
and the schematic over 4.5 to 9.25 mV at all four corners swept (the comparator's notes, "Decisions near the trip
point"). A loop that meets such decisions follows another path, so we check each loop bench on its own stimulus
against a finer setting before its figures are trusted.

``python benches/settings_check.py KIND NETLIST CORNER FOLDER`` runs a loop deck twice on the same netlist, at
the bench's own settings and with ``.option reltol=1e-4`` added, at the same step limit. It reads DOUT at every
rising edge of CLK in both runs and prints the first period whose decision differs and how many differ. Two runs
agree decision for decision only until the first decision that falls within the settings' error of the trip
point, and after it they take different paths, so the check then holds the figures:

.. list-table::
   :header-rows: 1

   * - Kind
     - Deck
     - Figures held
     - Agreement
   * - supply
     - benches/supply.sp, mid-scale, 300 periods
     - supply.idd_ua, supply.feedback_spread_ns and supply.feedback_delay_ns
     - within 2 %, within 0.05 ns and within 0.5 ns (a tenth of each row)
   * - sine
     - benches/sine.sp, the short form's -6 dBFS sine from power-on, 40 words of 128 periods, at start phases of
       0, 90, 180 and 270 degrees
     - SNDR and THD of the 32 words after the 8 warm-up words, by the sinc3 model and the coherent FFT of the
       sizing study, averaged over the four phases
     - means within 3 dB

One short record scatters by 10 dB and more with the start phase (finding S2 of the plan's review), so the sine's
figures are compared as means of four phases. Two runs of the gain bench that part are two starts of one loop, so
their gain errors may differ by the CI window's resolution of 0.27 %, and the INL by that resolution's share of
the half of VDD between the gain's inputs, 0.135 % of full scale. The decisions of the gain and linearity benches
are compared record after record. The sine deck's first rising edge comes before any decision has
reached DOUT, so its bit is dropped, and the record holds 5,121 rising edges. The check exits with 1 when a
figure disagrees, and then the finer setting must become the bench's.

.. list-table:: ``settings_check.py`` on the extracted modulator (capacitance only) and on the schematic
   :header-rows: 1

   * - Kind
     - Netlist
     - Corner
     - First differing period
     - Bench's settings
     - reltol 1e-4
     - Verdict
   * - supply
     - extracted
     - tt_27
     - none of 300
     - 17.00 uA, 0.147 ns
     - 17.09 uA, 0.148 ns
     - agree
   * - supply
     - extracted
     - ff_125
     - none of 300
     - 22.32 uA, 0.014 ns
     - 22.37 uA, 0.017 ns
     - agree
   * - supply
     - extracted
     - ss_m40
     - 186 (76 of 300 differ)
     - 13.99 uA, 0.275 ns
     - 14.10 uA, 0.278 ns
     - agree
   * - sine
     - extracted
     - tt_27
     - 422, 293, 631, 1070
     - 67.5, 67.2, 69.2, 62.9 dB, mean 66.7 dB
     - 65.2, 71.7, 63.8, 69.8 dB, mean 67.6 dB
     - agree (0.9 dB)
   * - sine
     - extracted
     - ff_125
     - 227, 196, 275, 345
     - 63.3, 62.6, 63.2, 61.5 dB, mean 62.7 dB
     - 61.8, 62.7, 62.0, 60.2 dB, mean 61.7 dB
     - agree (1.0 dB)
   * - sine
     - schematic
     - tt_27
     - 247, 207, 284, 368
     - 47.6, 49.7, 49.8, 53.4 dB, mean 50.1 dB
     - 67.5, 61.3, 58.9, 64.9 dB, mean 63.1 dB
     - disagree (13.0 dB)
   * - gain
     - extracted
     - tt_27
     - 57 (100 of 766 differ)
     - 0.570 %
     - 0.613 %
     - agree
   * - gain
     - extracted
     - ff_125
     - 124 (270 of 766 differ)
     - 0.685 %
     - 0.620 %
     - agree
   * - linearity
     - extracted
     - tt_27
     - 51 (191 of 1,915 differ)
     - 0.067 %
     - 0.047 %
     - agree

The sine's SNDR equals -THD in every run, because the four in-band bins of the short form hold the tone and its
harmonics 2 to 4 only. In every run the tone reads -6.01 to -6.02 dBFS. By hand it is -6.06 dBFS, a sine of
half the full scale (-6.02 dB) less the sinc3's droop of 0.04 dB at a 32nd of the word rate, so the record's scale
holds to 0.05 dB (0.6 % of amplitude), far inside the factor of 2 that a wrong word scale would give. The loop
settles within 3 to 5 words. After the first differing period 34 to 46 % of the decisions differ, as two paths of
one loop do, and the figures
still agree. The supply bench at ss_m40 diverges as well and keeps its figures, while at tt_27 and ff_125 the
mid-scale limit cycle holds every decision the same. The bench's settings stand for the extracted modulator. The
modulator's schematic fails the check by 13.0 dB, as the plan's review found (52.3 dB at the default reltol
against 64.0 dB at reltol 1e-4 on 64 words), and its tone reads 0.08 dB low at the bench's settings, so every loop
run of the schematic takes reltol 1e-4. The check's tests hold its
comparison on the review's figures of both cases (tests/test_settings_check.py).

The gain and linearity rows were run on the working tree that became commit 3ebe229 and read again with
``--reuse`` at 3ebe229 (``python benches/settings_check.py gain build/extracted/modulator.spice tt_27 FOLDER
--jobs 2``). A gain run took 64 to 65 s of ngspice's elapsed time at the bench's settings and 121 to 125 s at
reltol 1e-4, a linearity run 159 and 290 s. The extracted modulator's gain and linearity benches keep their settings.
The supply rows were run at commit 7a8990e (tt_27) and 15d31e3 (ff_125 and ss_m40). The sine rows of the
extracted modulator were run at commit 7a8990e and those of the schematic at 7750443, and all were read again
with ``--reuse`` at commit c9576c1 (the commits in between change how the record is read and a comment of the
deck, not its statements): for example ``python benches/settings_check.py sine build/extracted/modulator.spice tt_27
FOLDER --jobs 4``, where the netlist is that of ``signoff extract signoff/modulator.toml modulator``, or
build/spice/modulator.spice for the schematic. On a machine shared with other work, a sine run took 590 to
1,400 s of ngspice's analysis time at the bench's settings and 1,060 to 2,700 s at reltol 1e-4 on the extracted
modulator, 460 to 980 s and 770 to 1,330 s on the schematic, and a supply run 25 to 105 s and 48 to 190 s.

The feedback delay came with a later commit. On the extracted modulator of ``signoff sim signoff/modulator.toml
supply`` at commit 18e13c1 with the present post script, the supply row at tt_27 read the feedback delay as
1.168 ns at the bench's settings and 1.169 ns at reltol 1e-4 (17.00 and 17.09 uA, 0.147 and 0.148 ns, no
decision differing in 300 periods), so the delay agrees as well.

Simulation cost
---------------

The cost of one clock period is the transient analysis time that ngspice's rusage reports, divided by the
periods run. ``python benches/period_cost.py NETLIST CORNER FOLDER --periods 100 --klu`` runs the supply bench's
loop at the loop's settings (VIN at VDD/2, trtol 1, KLU, a step limit of one period) for 100 periods on one core,
on the extracted modulator (capacitance only) with every resistor segment, dummy and the retimer in place. It also
records CLK's time points and counts the accepted ones in each phase of the period, once the record holds
exactly the number of accepted points that ngspice reports.

.. list-table:: Cost of one period at the loop's settings, median of three runs at commit c9576c1
   :header-rows: 1

   * - Corner
     - Transient time per period (ms)
     - Time points per period, with rejected ones
     - Accepted, 5 ns after the rising edge
     - Accepted, 5 ns after the falling edge
     - Accepted, the other 40 ns
   * - tt_27
     - 104 (92 to 119)
     - 99.5
     - 34.4
     - 34.9
     - 10.7
   * - ss_m40
     - 106 (90 to 106)
     - 103.9
     - 32.1
     - 35.2
     - 14.2

The three runs of each corner ran one after another while two other ngspice runs shared the eight-core machine,
and a single run at tt_27 on a quieter machine earlier the same day gave 79 ms, so a spread of a quarter means
little. About 20 % of the time points are rejected. Of the accepted ones, 43 % fall in the 5 ns after the rising
edge, where the latch regenerates, and 43 % in the 5 ns after the falling edge, where the retimer, the driver and
Rfb's edge move. The quiet 40 ns take the rest, which is what the step limit of one period saves. With the
supply bench's old step limit of 0.5 ns the same deck cost 224 ms per period (178 time points) at tt_27 and
193 ms at ss_m40 (medians of three at commit df2d247), and with wire resistance 887 ms at tt_27 (commit
478378a), which is why the modulator is extracted with capacitance only.

Runs made side by side cost more per period than runs alone. In the timed CI run on eight cores at commit
c9576c1 (below), the supply bench's 300 periods took 26 to 38 s of ngspice's elapsed time at each corner, 88 to
128 ms per period, beside the comparator bench's runs. In ``signoff run signoff/modulator.toml --only spec`` at
commit 15d31e3, on a machine loaded about twice over by other work, they took 106 to 124 s, 350 to 410 ms per
period. Loading the kit's models and the
netlist takes 0.3 to 1.0 s of every run (ngspice's elapsed less its analysis time in the runs above).

CI table
--------

The gain, linearity and sndr benches run in CI now. The loop benches' runs in one CI signoff, priced at 104 ms
per period:

.. list-table::
   :header-rows: 1

   * - Runs in one CI signoff
     - Clock periods each
     - Periods
     - Core-minutes at 104 ms
   * - sndr, 9 corners
     - 5,121 (the first, in the decimator's reset, then 40 x 128 for 8 warm-up words and 32 words)
     - 46,089
     - 80
   * - gain, 9 corners, 30 Monte Carlo samples and the 9 runs of the Rfb fault
     - 2 x 383 (the dropped first period and a sinc3 of 128, 382 periods, for each input)
     - 36,768
     - 64
   * - linearity, 3 corners
     - 5 x 383
     - 5,745
     - 10
   * - supply, 9 corners
     - 300
     - 2,700
     - 5
   * - loading the models, about 70 runs
     -
     -
     - 1
   * - all loop benches
     -
     - 91,302
     - 160

The gain bench reads its window from the values file's [gain_bench.ci], a sinc3 of 128 (382 periods) with no
settling periods. The sizing study's numpy loop needs none from X, Y and VCM at VDD/2, and the extracted loop's
long runs agree ("DC gain, offset and linearity", The window), so the plan's 116 settling periods for each input
are gone from the table. The long form's window (a sinc3 of 256, 766 periods) runs outside CI. A [[fault]] of a
spec row runs the row at all its corners, so the Rfb fault costs nine gain runs. In the signoff run on the tree of
commit 5153174 the sndr bench, with its d_cosim decimator, took 385 to 442 s of ngspice's elapsed time at each
corner with eight runs side by side, 75 to 86 ms per period and about 62 core-minutes for the nine (the decimator's
notes, "Results"). In the spec run at commit 3ebe229 a gain run took 62 to 79 s and a
linearity run 150 to 156 s of ngspice's elapsed time with eight runs side by side, 81 to 103 ms per period,
so the 39 gain runs of the spec group, the nine of the fault and the three of linearity cost about 62 core-minutes.

The primitives' ratio row now runs 300 samples instead of 30. Its 300 runs spent 69 s of ngspice's time in all,
about 1.2 core-minutes (the resistor pair's notes, "Run time").

At 104 ms per period the loop benches take about 20 minutes of an eight-core machine and about 80 minutes of a
two-core one, on top of the rest of CI. With the runs side by side the cost per period rises, so these are the
least that CI will take. Without the sndr bench they took about 80 core-minutes, and the whole two-core CI
39 min 35 s; with it the two-core CI took 54 min 10 s (Timed CI, below), less than the table's price, as the sndr runs
cost 75 to 86 ms per period in the eight-core signoff run rather than 104 ms. That leaves about 6 minutes of the 60 on two cores for any bench still to come. The
levers left are a comparator and a retimer of fewer devices (the
transistors and wiring are about half of every period), records at the least that their statistics need, and
resistors in the fewest segments.

Timed CI
--------

Each run below is ``bash .ci/run`` in a fresh clone of main beside the shared folder, with an empty HOME and
CI=true, timed by ``/usr/bin/time``. The two-core runs are pinned with ``taskset -c 0,1`` while runs of ours
outside CI used other cores of the same eight-core machine.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Whole run
     - Unit tests
     - spec group of signoff/modulator.toml
     - faults group of signoff/modulator.toml
   * - 99057fe (no sndr bench)
     - all eight
     - 1,100 s (18 min 20 s)
     - 1,338 passed and 3 expected failures in 87 s
     - 454 s
     - 506 s
   * - 99057fe (no sndr bench)
     - two
     - 2,375 s (39 min 35 s)
     - the same in 196 s
     - 1,548 s
     - 520 s
   * - 2339a3d (sndr bench with the decimator)
     - all eight
     - 1,889 s (31 min 29 s)
     - 1,419 passed and 3 expected failures in 221 s
     - 1,019 s
     - 560 s
   * - e46f7ad (the same benches)
     - two
     - 3,250 s (54 min 10 s)
     - 1,431 passed and 3 expected failures in 256 s
     - 2,477 s
     - 401 s
   * - c114f1a (sndr figures and the numpy loop)
     - two
     - 3,070 s (51 min 10 s)
     - 1,476 passed and 4 expected failures in 251 s
     - 2,326 s
     - 357 s
   * - 7e3a4b8 (the converter, our own checks and the crossing study)
     - two
     - 5,002 s (83 min 22 s)
     - 1,933 passed and 6 expected failures in 453 s
     - 3,485 s
     - 513 s

Every run ended with exit code 0 and primitives SIGNOFF PASS. Up to e46f7ad the modulator ended SIGNOFF OPEN,
with only the sndr_db and thd_dbc rows of signoff/pending failing; at c114f1a every row of its specification and
our own rows passed at every corner and it ended SIGNOFF PASS. The sndr bench took the two-core run from 2,375 s
to 3,250 s, and its figures and the numpy loop left it at 3,070 s, within the 60 minutes; on all eight cores it
went from 1,100 s to 1,889 s. The post script's numpy loop and passives run add about half a second to each of its nine
runs. The unit stage on eight cores took 221 s at 2339a3d against 87 s at 99057fe; since fa9bd0e its longest
test, the DC scale test of the decimated words (tests/test_sndr_dc.py), is handed out first.

The two-core run at 7e3a4b8 had the machine to itself and ended with exit code 0 and SIGNOFF PASS for all three
configurations, but took 5,002 s, 23 minutes past the 60 that CI may take. The modulator's decks and its layout
are those of c114f1a; the machine was slower. Its nine sndr runs took 379 to 481 s of ngspice's elapsed time, 74
to 94 ms per period, against 242 to 292 s (47 to 57 ms) at c114f1a, and a gain run took 53 to 63 s (69 to 82 ms
per period for its 766). Corner by corner the sndr runs took 1.3 to 1.7 times their time at c114f1a, and the CI
table's 104 ms per period, which prices the loop benches alone at about 80 minutes of two cores, was the truer
price. The two-core CI closes only on a machine as fast as that of c114f1a, so the overrun stands on
signoff/pending (study:ci_two_cores) until a period costs less or the records are shorter (CI table, above).
