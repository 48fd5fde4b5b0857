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
comparator (doc/comparator.rst) and the retimer below. The values are the sizing study's
(poise_sigma/sizing/values.toml, doc/sizing.rst), which the generator reads.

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
     - 2 pF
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

The retimer has 12 transistors, against the 20 of the transmission-gate flip-flop that the plan's probe timed.
The held node is dynamic for the half period while CLK is high. With 0.15 um clocked devices it leaked by 0.4 V
in that half period at ff_125 in a schematic probe, so both clocked devices are 0.5 um long, which held the drift
under 0.1 V at every corner. The PMOS side is wider so that the feedback edge comes at the same delay after
the clock for a rising and a falling FEEDBACK. In the same probe (the retimer's schematic with Rfb and 0.15 pF at
FEEDBACK, a data pattern 3 ns after each rising edge) the delay from the falling edge of CLK to FEEDBACK was 0.31
to 0.49 ns, and its spread over rising and falling edges at most 0.07 ns at any of the nine corners.

The driver's on-resistance is in series with Rfb, and the plan allows it +0.2 % of gain error against 200 kOhm,
which is 400 Ohm. At ss_m40 ngspice gives 174 Ohm for the NMOS (two 2 um fingers) and 309 Ohm for the PMOS
(four 3 um fingers) at 10 mV across them, 0.09 % and 0.15 % of 200 kOhm. By hand from the kit's model card at
ss_m40 (BSIM4 bins nshort_model.32 and pshort_model.24: u0 with its ute at -40 C, the mobility degradation of ua
and ub, toxe, lint, wint, rdsw, and the threshold of the operating point), the channel and series resistances
come to 142 Ohm and 244 Ohm, 18 % and 21 % under ngspice's figures. The rest is the series resistance that the
kit's device adds around the BSIM4 core, and it leaves both inside 400 Ohm.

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

In the extracted netlist (capacitance only), X couples 0.002 fF to CLK and Y 0.06 fF to CLK, 0.06 fF to DECISION
and 0.22 fF to FEEDBACK. X couples 3.1 fF to FEEDBACK, most of it where Rfb's head sits beside X's heads in the
interdigitated pair. That coupling carries the derivative of the feedback waveform into X, a charge of the
opposite sign at each edge, so it adds no charge over a period and moves the in-band feedback by about
2 pi x 20 kHz x 3.1 fF x 200 kOhm, under 1e-4 of the signal.

.. list-table:: Area, from the placed cells' boxes at commit 8624dd1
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
     - 16,968
   * - modulator (signoff's modulator.area_um2)
     - 367.3 x 102.6
     - 37,674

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
Both faults were caught in ``signoff run signoff/modulator.toml`` at commit 17cb2e9 (faults: 5 of 5 items
passed, with the comparator's three).

Supply and the feedback edge
----------------------------

The supply bench (benches/supply.sp) holds VIN at VDD/2, starts X, Y and VCM at VDD/2, and runs 300 clock
periods at ``.option trtol=1`` with KLU and a 0.5 ns step limit. It prints the mean current drawn from VDD over
the last 256 whole periods (supply.idd_ua). Over the same window it records CLK, FEEDBACK, DOUT and VDD, and
benches/supply_edges.py finds, after each falling edge of CLK, the feedback node's mid-rail crossing in that
period. It prints the spread of these delays (supply.feedback_spread_ns), which our own row holds to 0.5 ns, and
the number of periods with an edge (supply.feedback_edges). The first Newton attempt at the operating point
overflows the xhigh_po model's body expression, an ngspice error that voids the run, so the deck starts the
operating point from gmin stepping (``.option noopiter``).

.. list-table:: From ``signoff run signoff/modulator.toml`` at commit 17cb2e9, capacitance-only extraction
   :header-rows: 1

   * - Corner
     - supply.idd_ua
     - feedback_spread_ns
     - feedback edges in 256 periods
   * - tt_m40
     - 16.10
     - 0.294
     - 40
   * - tt_27
     - 17.03
     - 0.140
     - 39
   * - tt_125
     - 18.51
     - 0.056
     - 37
   * - ss_m40
     - 14.07
     - 0.268
     - 33
   * - ss_27
     - 14.87
     - 0.077
     - 33
   * - ss_125
     - 16.07
     - 0.172
     - 31
   * - ff_m40
     - 18.65
     - 0.280
     - 46
   * - ff_27
     - 19.61
     - 0.158
     - 46
   * - ff_125
     - 22.43
     - 0.009
     - 47

Both rows pass at every corner, the supply with 17.6 uA of margin at ff_125 against 40 uA. At mid-scale the
loop settles into a limit cycle of 13 to 14 periods (runs of six or seven equal bits), so only about 40 of the
256 periods hold a feedback edge. The sizing study's numpy loop at the same values and the comparator's -12.5 mV
trip point gives the same kind of cycle, 10 to 12 periods long (47 edges in 256 periods), with the idle tone
near 1.5 MHz, far above the band.

At tt_27 with wire resistance (``signoff sim`` on a copy of the configuration with ``parasitics = "rc"`` for the
modulator, commit 17cb2e9) the bench gives 16.65 uA and 0.123 ns, against 17.03 uA and 0.140 ns with capacitance
only. With a step limit of 0.05 ns and reltol 1e-4, ten times finer, at tt_27 (the deck of the signoff run above,
run by hand) it gives 17.12 uA, 0.141 ns and the same 39 edges, so the bench's settings move the supply by 0.5 %
and the spread by 0.001 ns.

At tt_27 the supply is set beside a hand sum of its parts:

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
     - 12.1
     - its own bench's mean supply at tt_27 (doc/comparator.rst)
   * - feedback driver switching
     - 0.41
     - 150 fF x 1.8 V x 1.52 MHz: half of one Rfb segment's body capacitance (88 fF) at FEEDBACK, half of that
       again at the middle of Rfb, 18 fF of extracted wiring at FEEDBACK, and 19.5 rising edges in 12.8 us
   * - sum
     - 15.6
     -

The bench's 17.03 uA lies 9 % above the sum, inside the 25 % asked for. The rest is the retimer's own switching
(its clock inverter toggles every period) and the comparator's current in the loop's own sequence of decisions,
which differs from its bench's.

tests/test_retiming.py runs the bench on the modulator's schematic at tt_27, retimed and with the retimer's two
clocked devices held on, so that the driver follows the SR latch directly. Retimed, the spread stays under
0.5 ns. With the driver after the latch it reads 1.6 ns, which the 0.5 ns row catches. The plan expected several
nanoseconds, and the case that asks for more than 2 ns is kept as an expected failure: in the mid-scale limit
cycle most decisions see millivolts at Y, so the latch's regeneration time moves less than it would for inputs
near the threshold.

Simulation cost
---------------

The cost of one clock period is the transient analysis time that ngspice's rusage reports, divided by the
periods run: benches/period_cost.py runs the supply bench's loop (VIN at VDD/2, trtol 1, 0.5 ns step limit) for
100 periods on one core, on the extracted modulator with every resistor segment, dummy and the retimer in place.

.. list-table:: Cost of one period, extracted modulator at commit 478378a, 100 periods, 0.5 ns step limit
   :header-rows: 1

   * - Extraction
     - Corner
     - Solver
     - Transient time per period (ms)
     - Time points per period
   * - capacitance only
     - tt_27
     - KLU
     - 247 and 279 (two runs)
     - 178
   * - capacitance only
     - tt_27
     - Sparse
     - 240
     - 178
   * - capacitance only
     - ss_m40
     - KLU
     - 242
     - 177
   * - capacitance only
     - ss_m40
     - Sparse
     - 229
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
``signoff extract`` (capacitance only as configured, and with ``parasitics = "rc"`` for the modulator in a copy
of the configuration). The capacitance-only runs ran one at a time, the wire-resistance runs two at a time, on
the shared eight-core machine with a load average of 2 to 4, and the two runs of one setting at tt_27 differ by
13 %, which is the scatter to allow for. With capacitance only the matrix has 347 equations and KLU gains
nothing; with wire resistance KLU halves the cost.

Two more runs at tt_27 with KLU and a 2 ns step limit show where the time goes: 169 ms per period (114 time
points) with the kit's resistors, and 64 ms with the 12 xhigh_po devices replaced by ideal resistors (the
dummies dropped). The resistors are about 105 ms of every period, nearly 9 ms per device, against the 2.8 ms
per segment of the plan's probe, which took 83 time points per period. The comparator, the retimer and the
wiring are the other 64 ms. A check of the figures against the wall clock: the supply bench's 300 periods at
tt_27 took 74 s of ngspice's elapsed time when it ran alone, about 250 ms per period with the model loading.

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
     - Core-minutes at 169 ms per period
   * - sndr, 9 corners
     - 40 x 128 = 5,120
     - 46,080
     - 130
   * - gain, 9 corners, 30 Monte Carlo samples and the 9 runs of the Rfb fault
     - 2 x 766 = 1,532
     - 73,536
     - 207
   * - linearity, 3 corners
     - 5 x 766 = 3,830
     - 11,490
     - 32
   * - supply, 9 corners
     - 300
     - 2,700
     - 11 (at the supply bench's 0.5 ns step limit)
   * - all
     -
     - 133,806
     - 380

The table does not close on two cores. The loop benches alone would take about 190 minutes of a two-core
machine, against 60 minutes for the whole of CI. The sndr bench alone takes 130 core-minutes, before the
d_cosim decimator adds its own cost. No record was cut below its statistics to make it fit. The levers left are
the cost of a period (the resistors are 62 % of it at tt_27, each working segment of Rin, Rfb and R2 is worth
about 12 ms, and the comparator's extracted devices most of the rest) and the step limit of each bench, which
its own check against finer settings must allow.

The supply bench is the only loop bench in CI so far. In ``signoff run signoff/modulator.toml`` at commit
17cb2e9, its nine runs took 76 to 114 s each by ngspice's own clock, run side by side with the comparator's
runs on the eight-core machine.
