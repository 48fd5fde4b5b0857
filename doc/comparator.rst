Comparator
==========

The comparator decides, on every rising edge of CLK, whether the loop node Y (INP) lies above VCM (INN), and
holds that decision at Q for the whole clock period. It is the paper's kind (Roy and Baker, section III): a
clocked latch whose NMOS input devices have long L, followed by a NAND SR latch, so that Q changes only on the
rising clock edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - loop node Y
   * - INN
     - input
     - reference VCM
   * - CLK
     - input
     - 20 MHz clock; reset while low, decision on the rising edge
   * - Q
     - output
     - high when INP was above INN at the last rising edge; drives the retimer's DECISION input
   * - QB
     - output
     - complement of Q; not used outside the comparator
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - supply
     - ground and substrate

Operation
---------

While CLK is low, two PMOS precharge switches hold both latch nodes (latch_p and latch_n) at VDD, and the tail
switch is off. When CLK rises, the tail switch turns on and the two input devices start to discharge the latch
nodes, each at a rate set by its own gate voltage. The node that falls first turns on the PMOS of the
cross-coupled pair on the other side, which pulls that side back to VDD, and the latch settles with the
side of the higher input low. While CLK stays high the low side is held at VSS by its input device, and the
high side is held at VDD by its PMOS against the input device below it. That input device carries the
contention current of this kind of latch, and its long L keeps that current small.

Each latch node drives two inverters in series before the SR latch. The first inverter is the only load on a
latch node, and both first inverters are in the same state when a decision starts, so the SR latch's
previous state never loads the two latch nodes unequally. A NAND's input capacitance depends on its state, so
a NAND on the latch nodes themselves would give a trip point that moves with the previous decision, which
is exactly what the 1 mV test after a 100 mV step of the other sign would catch.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
     - Reason
   * - input pair, common centroid
     - 4 x 0.75 / 2 per side, one dummy at each end
     - speed against contention current and kickback, see below
   * - PMOS cross-coupled pair, common centroid
     - 4 x 0.42 / 0.15 per side
     - regeneration; small, because its drains load the latch nodes
   * - precharge switches
     - 0.42 / 0.15
     - reset of 25 ns, far longer than needed
   * - tail switch
     - 4 x 0.5 / 0.15
     - a small drop below the input devices
   * - buffer inverters
     - 0.42 / 0.15 and 0.84 / 0.15
     - the smallest load on the latch nodes
   * - NAND SR latch
     - 0.84 / 0.15
     - drives the retimer's DECISION input

The input L sets three things at once. A longer L gives less contention current while a decision is held
and better matching, but less current to pull a latch node down, so a slower decision, and more gate
capacitance, so more kickback onto Y and VCM. The first layout used W = 2 um (4 x 0.5) and L = 4 um, the
plan's starting point, and spread the cells along a long channel. After extraction each latch node carried
about 35 fF of wiring, 1.7 fF more on one side than the other, and ``signoff run signoff/modulator.toml`` at
commit e76b363 measured 10 to 59 ns for the 1 mV decision, with trip points of -28 to -55 mV. The low side
falls only through its input device, so the decision time grows with the latch node's capacitance over the
input device's current. We then placed the PMOS latch over the input pair's via stacks, which cut the wiring
to about 25 fF per node, and shortened L to 2 um with W = 3 um. At ss_125, the slowest corner, the 1 mV
decision now takes 6.0 ns, and the 10 ns row has 40 % of margin at every corner.

The contention current is the price. It is 13.5 uA while a decision is held at ff_125 (4.5 uA per um of
input width), so the comparator averages 16.0 uA there over the bench's sequence of decisions. The plan's
budget of 4 uA per um was set for L = 4 um. The supply row of 40 uA still has room: the modulator's supply
bench reads 22.3 uA at ff_125 with the comparator, Rfb, the VCM divider and the retimer together (see the
modulator's notes, "Supply and the feedback edge").

The gate of each input device is 6 um2, about 50 fF. Its charge moves with the tail node at every edge and
partly with the decision, and kicks Y (10 pF) and VCM (2 pF of decoupling). The loop sees the common part as
a shift of VCM, which is an offset, not a gain error. The kickback has not been simulated yet; the sndr bench
will show its effect on the loop.

The trip point sits at -8.4 to -10.2 mV at every corner. This is systematic: the two latch nodes do not see
the same wiring. It is an offset of the modulator, not a gain error, because the loop's feedback cancels the
mean input current whatever the comparator's trip point is. Mismatch was not simulated for this row. The input
pair alone gives an offset sigma of 3.26 mV over 30 samples at tt_27 (doc/input_pair.rst), and the
comparator's own Monte Carlo has not been run.

Layout
------

The NMOS devices stand in one row and the PMOS devices in another, inside an n-well guard ring, with a
routing channel between the two rows. Every strap of a primitive runs out sideways to a via stack up to met3,
and a met4 stub takes it to the net's met3 trunk in the channel. The stubs of the two rows never share a
column, so no two nets can meet. A substrate guard ring surrounds everything. The cell is 1,776 um2 with its
rings, inside the plan's 2,000 um2 for the comparator.

DRC and LVS in signoff catch a substrate ring that is missing altogether (LU.2, and the NMOS bodies on an
untied substrate), but they passed one that was open. In a scratch copy with the right side of the substrate
ring left out and the right-side cuts of both rings removed, both were clean, so we check the rings ourselves.
That copy failed the check on both rings. Each part's instance carries its
part name as GDS property 1, and poise_sigma/blocks/comparator.rings.toml lists the two rings with the parts
that each must enclose: the PMOS parts for the n-well ring and every part for the substrate ring.
``make rings`` runs ``python -m poise_sigma.rings`` on the built layout. It requires a closed rectangular loop
of tap of the listed type around the parts' diffusion and poly, li1 and met1 loops over it, and licon and mcon
cuts along every side with no more than 2 um between them or from a side's ends. The results on the comparator
as built are:

========== ====== ================== ===================== ====================
Ring       Kind   Outer size         Largest licon gap     Largest mcon gap
========== ====== ================== ===================== ====================
well       ntap   64.83 x 5.41 um    0.58 um               0.47 um
substrate  ptap   84.335 x 20.73 um  0.605 um              0.56 um
========== ====== ================== ===================== ====================

The planted fault tests/faults/comparator_guard_ring.patch draws the comparator without its substrate ring,
and the check then fails that ring as missing. The same layout also fails DRC and LVS, as above.

Bench
-----

benches/comparator.sp runs at each corner on the extracted comparator, with Q loaded as in the modulator
(see below). It first checks that 100 mV below and above the input common mode give low and high decisions,
then finds the trip point by a 14-step bisection of
single decisions between -100 and +100 mV and prints it as offset_mv. The last bracket is 12.2 uV wide and the
bench prints its middle, so the trip point is found to within 6.1 uV. It then drives the comparator 100 mV
below the trip point for one cycle and 1 mV above it on the next, then 100 mV above and 1 mV below, and
prints resolve_ns for each sign, from CLK at 50 % to Q at 90 % or 10 % of VDD. The same sequence with 10 mV
in place of 1 mV gives the regeneration time constant, tau_ps = (t(1 mV) - t(10 mV)) / ln 10, once for each
sign. The bench also prints the mean supply current over the sequence (idd_ua) and while a decision is held
(holding_ua). It runs with the KLU solver, a step limit of 50 ps for the single decisions and for the
sequence, and ngspice's default tolerances. The section on bench cost below gives the reasons.

In the modulator Q drives only the retimer's DECISION input, which is the gates of data_p (pfet_01v8,
1.26 / 0.15) and data_n (nfet_01v8, 0.42 / 0.15), and QB drives nothing outside the comparator. The bench
loads Q with these two kit devices and leaves QB open. They run from a supply of their own, so i(vdd) stays
the comparator's. Q changes while CLK is high, when the retimer's gated devices are off and the data device
that is on holds its stack node at its own rail, so in the bench each drain is tied to its source. With the
same edges of Q at tt and 27 C, this load draws 1.90 fF of gate charge per volt against 1.92 fF (Q rising) and
1.91 fF (Q falling) for the retimer's schematic (tests/cases/decision_charge.sp, run by
tests/test_comparator_bench.py at commit 3507c0a). Until the retimer existed, the bench loaded Q with a
feedback driver (4.5 / 0.15 and 1.5 / 0.15, 7.4 fF in the same deck) and QB with a DOUT buffer. Against that
load every resolve time is 0.06 to 0.13 ns shorter, and at ss_125, the slowest case, Q rises in 6.00 ns
against 6.09 ns. The trip points moved by 50 uV at most, about the scatter found at ff_125 in the section on
bench cost, and tau by 4 % at most (ff_27, Q rising), where the trip point moved most. The mean supply current
moved by less than 0.1 uA and the holding current not at all. The old load's figures come from ``signoff sim
signoff/modulator.toml comparator -j 2`` at commit 478378a, the new ones from the same command at commit
8377ca7.

tests/test_comparator_bench.py runs the bench on a stand-in comparator of known offset (7 mV), known delays
(3.0 ns rising and 4.0 ns falling at 1 mV, each 1.0 ns less above 5 mV of overdrive, so tau is 1.0 ns / ln 10
= 434 ps) and a known supply current (5 uA while CLK is high). It requires the delays back within 5 %, tau and
the currents within 2 % and the offset within 0.01 mV. Offsets of +99 mV, +99.99 mV and -99.99 mV must be
found to the same 0.01 mV. The last two lie 10 uV inside the ends of the search, less than its last bracket.
Offsets of +101 mV and -101 mV, a stand-in that decides on the falling clock edge and one with Q and QB swapped
must not give those answers. The same file runs the bench on the extracted comparator with 0.5 fF added to
latch_p, and requires both resolve times and a moved trip point. Run by hand on the same netlist at commit
b12870d, the trip point moved from -13.0 mV to -10.7 mV at tt_27 and both resolve times stayed near 4.5 ns.
Two more tests hold the load. One requires the deck's load to be the retimer's data devices at their sizes in
poise_sigma/blocks/retimer.py, each with its drain on its source and none on VDD or QB. The other runs
tests/cases/decision_charge.sp, which gave the gate charges above, and requires the load's within 2 % of the
retimer's, while the old feedback driver must draw more than three times as much.

Results
-------

From ``signoff sim signoff/modulator.toml comparator -j 2`` at commit 8377ca7, extracted with wire resistance,
no mismatch. The table's earlier run, at commit 712465a, gave trip points of -11.7 to -13.4 mV and tau under
420 ps. The old bench at commit 478378a already gave the trip points and tau below, to within the differences
given under Bench, so they moved with changes since commit 712465a and not with the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - resolve, Q rising (ns)
     - resolve, Q falling (ns)
     - tau, larger (ps)
     - trip point (mV)
     - mean supply (uA)
     - while holding (uA)
   * - tt_m40
     - 4.51
     - 4.46
     - 291
     - -8.7
     - 11.3
     - 7.0
   * - tt_27
     - 4.71
     - 4.46
     - 429
     - -9.7
     - 12.4
     - 8.8
   * - tt_125
     - 5.40
     - 4.67
     - 690
     - -10.2
     - 13.7
     - 10.8
   * - ss_m40
     - 5.48
     - 5.45
     - 324
     - -8.4
     - 9.9
     - 5.3
   * - ss_27
     - 5.31
     - 5.22
     - 374
     - -9.5
     - 10.8
     - 6.9
   * - ss_125
     - 6.00
     - 5.36
     - 703
     - -10.2
     - 11.8
     - 8.7
   * - ff_m40
     - 3.93
     - 3.78
     - 317
     - -8.8
     - 13.2
     - 9.0
   * - ff_27
     - 4.27
     - 3.90
     - 458
     - -9.7
     - 14.2
     - 10.9
   * - ff_125
     - 4.87
     - 4.15
     - 649
     - -9.8
     - 16.0
     - 13.5

The comparator's ports leave its rings on met4 stubs, and the stubs of INP and INN run down across the trunks of
the two latch nodes in its channel. In a trial that moved those two stubs clear of every signal trunk
(route.py at commit 838618c with the exits moved sideways, not kept), ``signoff sim signoff/modulator.toml
comparator -j 4`` gave trip points of -9.2 to -12.7 mV, and at tt_125 and ff_125 the 1 mV decision with Q
rising, after 100 mV the other way, did not come within the cycle (52.9 and 52.5 ns, the bench's end of the
cycle). The other seven corners resolved in 3.9 to 7.0 ns. So the previous decision leaves a memory of about
1 mV at 125 C, and whether the row holds there depends on a fraction of a femtofarad of wiring. The same miss
shows in the planted fault's run at ff_125 below. We kept the layout whose figures are in the table; the memory
itself is not found yet and stays open.

Crossing study
--------------

Outside CI, the comparator bench also runs at the seven crossings of the crossing study (study/corners.toml):
slow and cold at 1.62 V, fast and hot at 1.62 V, fast and cold at 1.98 V, slow transistors with low resistors
and capacitors at 125 C, fast transistors with high ones at -40 C, and the two skews at 27 C. The specification
gives the supply only as 1.8 V, so the study takes the kit's customary range for a 1.8 V supply, 1.62 to 1.98 V.
``make crossings`` runs the study and writes the table below.

.. crossing study table comparator: written by study/crossings.py tables, not by hand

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
   * - comparator_resolve_ns
     - at most 10 ns
     - 54.91
     - 5.774
     - 3.09
     - 6
     - 3.922
     - 3.965
     - 5.498
     - 54.91 (ss_m40_1v62)
     - missed

Runs at commit dfae75f, each from the project's root:

- ``signoff sim study/modulator.toml comparator --corner ss_m40_1v62,ff_125_1v62,ff_m40_1v98,ss_125_passives_low,ff_m40_passives_high,sf_27,fs_27 --samples 0 --out build/crossings/modulator_comparator``

.. end of crossing study table comparator

At six of the seven crossings the comparator resolves 1 mV in 3.1 to 6.0 ns. At ss, -40 C and 1.62 V it misses
the 10 ns row with Q rising (54.91 ns, with Q falling 9.24 ns). "At the slow-cold crossing" below measures why.
The bench takes its 1 mV step from a trip point found from the operating point, while the clocked comparator's
tail recharges only part way during the reset and trips about 1.1 mV higher, so the bench's input 1 mV above its
trip point lies below the clocked one and is decided low. Even the correct 1 mV decisions take 9.2 to 10.1 ns
there, because the latch nodes split slowly. The cell is mended by the comparator for the crossings, and the miss
stays on signoff/pending (study:comparator_crossing).

Planted fault
-------------

tests/faults/comparator_input_length.patch doubles the input pair's L to 4 um in both the layout and the
schematic, and the fault entry of signoff/modulator.toml expects it to fail the row comparator_resolve_ns. We
applied it with ``patch -p1`` to a copy of the project at commit 8377ca7, built that with ``make`` and ran
``signoff sim signoff/modulator.toml comparator -j 2`` there. The row fails at three corners. At tt_125 and
ss_125 Q rises 11.45 and 11.16 ns after the clock edge. At ff_125 Q does not rise in the cycle of the 1 mV
decision at all, and the bench reports 54.17 ns, the time to the next cycle's 100 mV decision. The same copy
with the old load gave 11.38, 11.30 and 54.25 ns, so the load does not decide the catch. At ss_27 and ss_m40,
which the row does not catch, Q rises in 9.59 and 9.34 ns (9.68 and 9.44 ns with the old load). At commit
712465a the fault was caught at ss_125 alone, 0.07 ns past the row. ``signoff run signoff/modulator.toml
--only faults`` was not run at commit 8377ca7.

The table gives every corner under the fault, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - resolve, Q rising (ns)
     - resolve, Q falling (ns)
     - tau, larger (ps)
     - trip point (mV)
   * - tt_m40
     - 7.84
     - 7.59
     - 553
     - -8.0
   * - tt_27
     - 8.69
     - 7.75
     - 919
     - -8.7
   * - tt_125
     - 11.45
     - 8.22
     - 1974
     - -8.6
   * - ss_m40
     - 9.34
     - 9.23
     - 544
     - -7.8
   * - ss_27
     - 9.59
     - 9.06
     - 803
     - -8.6
   * - ss_125
     - 11.16
     - 9.41
     - 1430
     - -8.8
   * - ff_m40
     - 6.84
     - 6.50
     - 581
     - -8.0
   * - ff_27
     - 7.87
     - 6.76
     - 928
     - -8.7
   * - ff_125
     - 54.17
     - 7.26
     - none
     - -8.3

Bench cost
----------

The bench used to run with ngspice's Sparse solver, a 10 ps step limit for the sequence and a 16-step
bisection. That cost 62 to 67 s a run, so the nine corners and the nine runs of the planted fault took about
19 core-minutes. We tried KLU, a coarser step limit for the sequence and a shorter bisection one at a time, at
tt_27, ss_125 and ss_m40, each with ``signoff sim signoff/modulator.toml comparator --corner CORNER -j 1`` and
the deck's settings (``.option klu``, sequence_step, decision_step and bisection_steps) edited as the row says.
A setting in the table names the solver, the sequence's step limit and the number of bisection steps. The
step limit for the single decisions stayed at 50 ps except in the finer check, which used 10 ps. The CPU time
is ngspice's own, from ``rusage totalcputime`` at the end of the run, which covers the whole run including the
kit's models. ngspice calls it elapsed time, so we ran one bench at a time and compared it on every run with
the user and system time of the whole ``signoff sim`` command, which was 3 to 4 s more (the extraction and
signoff's own work). The machine was shared,
with a load average of 1.2 to 5.7, so the times scatter by up to about 25 %.

Nearly every step of the sequence is taken at the step limit (80,140 time points at 5 ps, 40,140 at 10 ps and
8,140 at 50 ps for 400 ns), so the limit sets both the cost and the accuracy of the resolve times. KLU gave the
same figures as Sparse at these three corners in half the time. A 50 ps limit cut the sequence from 17 to 20 s
to about 4 s and moved tau by 0.3 % at most, while 100 ps moved it by 0.75 %. After that the bisection is
most of the cost. A 12-step bisection leaves a bracket of 49 uV, which moved tau by 1.1 % at ss_125 and puts
the stand-in's -12 mV offset 0.013 mV off, past the test's 0.01 mV. We therefore chose 14 steps, which keep
every figure within 0.3 % of the old settings at the three corners.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - CPU per run (s)
     - resolve, Q rising (ns)
     - resolve, Q falling (ns)
     - offset_mv
     - tau_ps, Q rising
     - tau_ps, Q falling
   * - Sparse, 10 ps, 16 steps (before)
     - tt_27
     - 67.3
     - 4.498
     - 4.608
     - -12.978
     - 308.0
     - 266.6
   * - KLU, 10 ps, 16 steps
     - tt_27
     - 33.5
     - 4.498
     - 4.608
     - -12.978
     - 308.0
     - 266.6
   * - KLU, 50 ps, 16 steps
     - tt_27
     - 13.2
     - 4.497
     - 4.609
     - -12.978
     - 307.5
     - 266.4
   * - KLU, 100 ps, 16 steps
     - tt_27
     - 12.0
     - 4.502
     - 4.617
     - -12.978
     - 306.0
     - 265.0
   * - KLU, 50 ps, 12 steps
     - tt_27
     - 10.8
     - 4.493
     - 4.613
     - -12.964
     - 305.9
     - 267.9
   * - KLU, 50 ps, 14 steps (chosen)
     - tt_27
     - 12.1
     - 4.499
     - 4.608
     - -12.982
     - 308.0
     - 265.9
   * - KLU, 5 ps, 16 steps, reltol 1e-4
     - tt_27
     - 82.9
     - 4.496
     - 4.612
     - -12.968
     - 307.0
     - 267.9
   * - Sparse, 10 ps, 16 steps (before)
     - ss_125
     - 62.0
     - 5.334
     - 5.700
     - -13.429
     - 392.4
     - 413.0
   * - KLU, 10 ps, 16 steps
     - ss_125
     - 26.8
     - 5.334
     - 5.700
     - -13.429
     - 392.4
     - 413.0
   * - KLU, 50 ps, 16 steps
     - ss_125
     - 13.1
     - 5.331
     - 5.701
     - -13.429
     - 391.7
     - 413.1
   * - KLU, 100 ps, 16 steps
     - ss_125
     - 11.2
     - 5.329
     - 5.711
     - -13.429
     - 389.5
     - 415.1
   * - KLU, 50 ps, 12 steps
     - ss_125
     - 11.1
     - 5.339
     - 5.690
     - -13.452
     - 394.9
     - 408.3
   * - KLU, 50 ps, 14 steps (chosen)
     - ss_125
     - 12.0
     - 5.333
     - 5.699
     - -13.434
     - 392.4
     - 412.1
   * - Sparse, 10 ps, 16 steps (before)
     - ss_m40
     - 62.4
     - 5.505
     - 5.565
     - -11.674
     - 288.3
     - 215.1
   * - KLU, 10 ps, 16 steps
     - ss_m40
     - 26.7
     - 5.505
     - 5.565
     - -11.674
     - 288.3
     - 215.1
   * - KLU, 50 ps, 16 steps
     - ss_m40
     - 13.2
     - 5.502
     - 5.565
     - -11.674
     - 287.5
     - 215.7
   * - KLU, 100 ps, 16 steps
     - ss_m40
     - 12.0
     - 5.509
     - 5.567
     - -11.674
     - 288.6
     - 214.2
   * - KLU, 50 ps, 12 steps
     - ss_m40
     - 11.2
     - 5.507
     - 5.561
     - -11.694
     - 289.2
     - 214.0
   * - KLU, 50 ps, 14 steps (chosen)
     - ss_m40
     - 12.7
     - 5.502
     - 5.565
     - -11.676
     - 287.6
     - 215.6
   * - Sparse, 10 ps, 16 steps (before)
     - ff_125
     - 58.9
     - 4.200
     - 4.487
     - -12.874
     - 341.1
     - 369.1
   * - KLU, 10 ps, 16 steps
     - ff_125
     - 26.0
     - 4.183
     - 4.515
     - -12.813
     - 334.7
     - 380.1
   * - KLU, 50 ps, 16 steps
     - ff_125
     - 14.5
     - 4.183
     - 4.515
     - -12.813
     - 334.1
     - 379.1
   * - KLU, 50 ps, 14 steps (chosen)
     - ff_125
     - 12.9
     - 4.182
     - 4.516
     - -12.811
     - 333.9
     - 379.4
   * - KLU, 5 ps, 16 steps, reltol 1e-4
     - ff_125
     - 83.3
     - 4.199
     - 4.490
     - -12.868
     - 340.4
     - 370.2
   * - Sparse, 5 ps, 16 steps, reltol 1e-4
     - ff_125
     - 162.4
     - 4.182
     - 4.518
     - -12.807
     - 334.0
     - 381.3

Against the finer check at tt_27 (5 ps steps, 10 ps for the single decisions and reltol 1e-4), the chosen
settings differ by 0.08 % in the resolve times, 0.11 % in the trip point and 0.3 % and 0.8 % in tau. The old
settings differ from it by 0.07 %, 0.07 %, 0.4 % and 0.5 %.

The nine corners of the full run showed tau at ff_125 2.8 % above the old results, so we ran that corner too.
There the trip point is not settled to better than about 60 uV. The old bench found -12.874 mV and the chosen
one -12.811 mV, which moves tau by 2.1 % and 2.8 % and the resolve times by 0.4 % and 0.6 %. The two finer runs
at ff_125 split the same way. KLU with the finer settings found -12.868 mV, and Sparse with the finer settings
found -12.807 mV. The split follows the solver and not the step limit or the bisection, and we take it to be
the solvers' rounding near the trip point. At ff_125, 1 mV past the trip point is therefore only known to about
6 %, and tau only to about 3 %. The resolve time, which the row judges, stays within 0.6 %.

The mean supply current, which no row judges, moved between 12.07 and 12.39 uA at tt_27 with the solver and the
step limit. With the chosen settings it agrees with the finer check to 0.02 %.

With the chosen settings a run costs 12 to 13 s, and the nine corners and the fault's nine runs take about 3.7
core-minutes of ngspice, plus about 3 s of extraction for each of the two netlists, against the 8 core-minutes
allowed.

Decisions near the trip point
-----------------------------

The loop benches run the comparator at ``.option trtol=1`` with a step limit of one clock period (50 ns). The
decision is made in the first half nanosecond after the rising edge, while the latch nodes fall about 0.8 V, and
1 mV at the input makes only a few millivolts of difference between them there. At coarse settings a truncation
error of that size can decide a small input. We therefore sweep the comparator alone through DC levels about its
trip point and count the decisions that fall on the wrong side.

benches/decision_sweep.py uses the comparator bench's clock and its load on Q (the retimer's DECISION input),
with INN at VDD/2. INP steps through DC levels from 15 mV below to 15 mV above the trip point in steps of
0.25 mV, 121 levels in all. Each level is held for three periods after three periods 30 mV above the trip point,
and again for three periods after three periods 30 mV below it. Q is read 20 ns after each rising edge at the
level, as the bench reads its decision, which gives six decisions for each level. INP changes 5 to 6 ns after
the falling edge, while CLK is low. Its PWL source has a point there in each period, even where the level stays,
so that all rising edges follow the same breakpoints. The sweep is centred on a trip point found first by a
9-step bisection of single decisions between -50 and +50 mV, at reltol 1e-4 and the bench's 50 ps step limit,
which gives one clean trip. That trip point is rounded to the 0.25 mV grid, which puts the levels on multiples
of 0.25 mV from VCM.

The option ``--settings`` selects one of two sets of simulator settings. Corners come from the modulator's limits
file, or with ``--corners`` from another corner file, such as the crossing study's study/corners.toml. The
corner's vdd then sets the supply, the clock's high level, INN at VDD/2 and the load's supply. Only the named
corner of the file is read, so the study's skew corners, whose processes the project's ngspice helper does not
load (it knows tt, ss and ff), do not stop a run at another corner. The netlist is either the extracted comparator
(signoff's extraction, with wire resistance) or the schematic.

.. list-table::
   :header-rows: 1

   * - Settings
     - Step limit
     - Solver
     - trtol
     - reltol
   * - bench (as benches/comparator.sp)
     - 50 ps
     - KLU
     - 7 (ngspice's default)
     - 1e-3 (ngspice's default)
   * - loop
     - 50 ns
     - KLU
     - 1
     - 1e-3 (ngspice's default)

The script prints three figures for the wrong decisions and three for the memory. ``sweep.trip_mv`` is the single
best trip point, relative to VCM. The candidates lie halfway between adjacent levels and half a step beyond either
end of the sweep. A decision is wrong for a candidate when it is high below it or low above it, and decisions
within 0.25 mV of the candidate are not counted. With levels 0.25 mV apart this leaves out the two levels beside
the candidate. The best candidate leaves the fewest wrong decisions. A tie goes to the candidate with the fewest
wrong decisions when every level is counted, then to the candidate nearest the middle of the sweep, then to the
lower one. A best candidate beyond either end of the sweep fails the run, because such a sweep never crossed the
trip point. ``sweep.wrong_decisions`` is the count that the best candidate leaves. ``sweep.band_mv`` is the width
of the band from the lowest to the highest level that holds one of those decisions. It counts 0.25 mV for every
level in the band. One level gives 0.25 mV and a clean sweep gives 0. The script also prints the six decisions of
each level in the band, ngspice's time for the transient (``rusage``) and its time points. Note that the tolerance
forgives a lone wrong level beside the trip point. A single low decision at -8.75 mV in a sweep that is otherwise
clean between -9.25 and -9 mV moves the best trip point up a step and leaves nothing to count.

The memory figures use only the first decision at each level after each sign, the one whose previous decision
is known (the last of the three periods 30 mV away). ``sweep.trip_after_high_mv`` and ``sweep.trip_after_low_mv``
are the best trip points of those decisions after +30 mV and after -30 mV, found as above, and
``sweep.memory_mv`` is the second less the first. A comparator that leans towards its last decision trips higher
after a low one and gives a positive memory. With one decision for each level and sign the memory comes in steps
of 0.25 mV, and a sign whose best trip point lies beyond the sweep fails the run.

The whole sweep is one transient of 1,452 periods (72.6 us) with a PWL source. We compared it with a separate
transient for each level and sign in the same ngspice session, on nine levels of the extracted comparator at
tt_27 (-10.75 to -8.75 mV). At the bench's settings one transient took 61.6 and 59.6 s in two trials against
64.8 and 63.7 s for the separate ones. At the loop's settings the three trials gave 7.6, 8.1 and 7.7 s against
8.1, 7.5 and 7.8 s, which is the same within the shared machine's scatter. One transient is no dearer, and
its clock runs on through the whole sweep as in the loop.

Each row is one run of ``python benches/decision_sweep.py build/NETLIST/comparator.spice CORNER FOLDER --settings
SETTINGS`` at commit 41e4952, with the script as committed alongside these notes. Three runs at a time shared
the eight-core machine with other work (load average 13 to 20). The bisection column gives the centre of the
sweep before rounding, and the time is ngspice's time for the sweep's transient.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Settings
     - Corner
     - bisection (mV)
     - sweep.trip_mv
     - sweep.wrong_decisions
     - sweep.band_mv
     - band (mV)
     - time (s)
   * - extracted
     - bench
     - tt_27
     - -9.67
     - -9.125
     - 0
     - 0
     - none
     - 969
   * - extracted
     - bench
     - tt_125
     - -10.25
     - -9.375
     - 0
     - 0
     - none
     - 955
   * - extracted
     - bench
     - ff_125
     - -9.86
     - -8.875
     - 0
     - 0
     - none
     - 940
   * - extracted
     - bench
     - ss_m40
     - -8.50
     - -8.125
     - 0
     - 0
     - none
     - 970
   * - extracted
     - loop
     - tt_27
     - -9.67
     - -12.875
     - 72
     - 3.25
     - -9.5 to -6.5
     - 125
   * - extracted
     - loop
     - tt_125
     - -10.25
     - -7.625
     - 33
     - 1.5
     - -10.75 to -9.5
     - 118
   * - extracted
     - loop
     - ff_125
     - -9.86
     - -9.125
     - 0
     - 0
     - none
     - 136
   * - extracted
     - loop
     - ss_m40
     - -8.50
     - -6.125
     - 40
     - 2.5
     - -10 to -7.75
     - 142
   * - schematic
     - bench
     - tt_27
     - -0.10
     - -0.125
     - 0
     - 0
     - none
     - 402
   * - schematic
     - bench
     - tt_125
     - 0.10
     - -0.125
     - 0
     - 0
     - none
     - 370
   * - schematic
     - bench
     - ff_125
     - -0.10
     - -0.125
     - 0
     - 0
     - none
     - 354
   * - schematic
     - bench
     - ss_m40
     - -0.10
     - -0.125
     - 0
     - 0
     - none
     - 381
   * - schematic
     - loop
     - tt_27
     - -0.10
     - -2.625
     - 103
     - 8
     - -0.75 to 7
     - 61
   * - schematic
     - loop
     - tt_125
     - 0.10
     - -8.625
     - 171
     - 9.25
     - -1.75 to 7.25
     - 53
   * - schematic
     - loop
     - ff_125
     - -0.10
     - -3.125
     - 69
     - 4.5
     - -1.5 to 2.75
     - 43
   * - schematic
     - loop
     - ss_m40
     - -0.10
     - -0.125
     - 40
     - 4.75
     - -2.25 to 2.25
     - 44

A run at the bench's settings takes 1,478,132 time points, nearly all at the step limit. At the loop's settings
a run takes 108,352 to 117,341, about 80 a period. The sixteen runs cost about 101 core-minutes of ngspice, of
which the eight at the bench's settings took 89.

At the bench's settings both netlists have one clean trip at all four corners, with no wrong decision and
nothing left of the 30 mV before. The extracted comparator trips at -8.125 to -9.375 mV and the schematic at
-0.125 mV. The bisection's single decisions, which start from the operating point with no decision before them,
put the extracted comparator's trip point 0.4 to 1.0 mV lower (its last bracket is 0.2 mV wide and the sweep's
grid 0.25 mV). They agree within 0.1 mV with the comparator bench's trip points under Results above, which come
from single decisions at the default reltol. The difference therefore comes with the start from the operating
point and not with the tolerance. The bench's offset_mv describes the first decision after power-up, and a
comparator that has been clocked for a few periods trips up to 1 mV higher.

At the loop's settings the extracted comparator decides wrongly at three of the four corners, and only ff_125 is
clean. At tt_27 it decides low up to -13.25 mV, high from -12.75 to -9.75 mV, low from -9.25 to -6.5 mV and high
from -6.25 mV up. At -13 and -9 mV it alternates, and at -9.5 mV it follows the sign before. The best single trip
point then lies at -12.875 mV, 3.75 mV from the clean trip. The schematic's bands are wider at all four corners.
At tt_125 it decides high from -8.5 to -2 mV and low from +2 to +7.25 mV, which puts wrong decisions up to about
8 mV from its trip point.

In the full sweeps most levels give the same decision six times over, whatever the sign before (one to ten of
the 121 levels are split in each run). The wrong decisions are therefore not a memory of the last decision. They
are not a fixed property of the level either. The test's narrower sweep, described below, holds the same levels
at other times in the run and agrees with the full sweep at 23 of its 33 levels. The counts are samples of the
simulator's errors, and the width and place of the band carry more meaning than the exact count.

For the loop benches this means that the comparator they simulate has a band of wrong decisions about its trip
point, 1.5 to 3.25 mV wide on the extracted netlist and up to 9.25 mV wide on the schematic. About half of the
loop's decisions see less than 1 mV at Y, and those inputs lie inside such a band. These errors belong to the
simulator and not to the design. They add an error of a few millivolts at the comparator's input that the circuit
does not have. A loop bench's figures hold only as far as its settings check against reltol 1e-4 on the bench's
stimulus agrees with them. The schematic modulator is no reference at the loop's settings, and the clean sweep at
ff_125 says nothing about the other corners. In the loop Y moves between decisions, so the counts here do not
predict a loop bench's error. They show that one can arise.

tests/test_decision_sweep.py runs the script on a behavioural stand-in comparator
(tests/cases/decision_sweep_standin.spice) with its trip point at -7.1 mV, and requires no wrong decision and a
best trip point of -7.125 mV at both settings. The same stand-in with a planted band that decides high from -11.6
to -10.4 mV must give 30 wrong decisions over 1.25 mV. Written records check the tolerance one level each side of
its limit, the ties, and two bands of unequal size in both orders. Missing or garbled waveforms, records and logs
must fail with a clear error, and so must a trip point past either end of the bisection. The last test sweeps the
extracted comparator at tt_27 with the loop's settings over -13.75 to -5.75 mV and requires wrong decisions. The
same sweep (``--centre-mv -9.75 --span-mv 4``) gave 74 wrong decisions over 4.75 mV with a best trip point of
-6.375 mV, and the whole test file ran in 48 s on one core.

For the memory, a second stand-in (tests/cases/decision_sweep_memory_standin.spice) trips 1 mV below -7.1 mV after
a high decision and 1 mV above it after a low one, and must give a memory of +2 mV, and -2 mV with the lean
reversed. Written records with unequal trip points after the two signs, in both orders, must give the memory with
its sign, whatever the later reads at each level say, and a sign that never crosses within the sweep must fail.
Made-up corners (tests/cases/decision_sweep_corners.toml) check that a corner's supply of 1.5 V reaches both decks
and that a name the file lacks, a process the kit has no models for (nokit), a missing, worded or zero supply and
a name given twice all fail, and that the corner without models fails before any run. The stand-in also runs at
the study's ss_m40_1v62, whose decks must hold 1.62 V, -40 C and the high passives.

At the slow-cold crossing
-------------------------

The crossing study runs the comparator bench beyond the nine corners. At ss, -40 C and 1.62 V (the crossing
ss_m40_1v62 of study/corners.toml, with the high passives of the ss corners) the 1 mV decision with Q rising
misses the 10 ns row. The runs below measure why, with the cell as it stands. The cell is not changed here,
and the miss stays open on signoff/pending as study:comparator_crossing.

The bench's figures come from ``signoff sim study/modulator.toml comparator --corner ss_m40_1v62 --samples 0 --out
build/crossing_comparator -j 1`` and, for comparison at 1.8 V, ``signoff sim signoff/modulator.toml comparator
--corner ss_m40 --samples 0 --out build/crossing_comparator_ss_m40 -j 1``, both on the code of commit b936b66 (from
a side branch whose tree differs from it only in doc/modulator.rst), extracted with wire resistance and without
mismatch. The ss_m40_1v62 crossing is ss_m40 with the supply alone lowered.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - resolve, Q rising (ns)
     - resolve, Q falling (ns)
     - tau, Q rising (ps)
     - tau, Q falling (ps)
     - trip point (mV)
     - mean supply (uA)
     - while holding (uA)
   * - ss_m40
     - 1.8
     - 5.47
     - 5.42
     - 324
     - 187
     - -8.44
     - 9.8
     - 5.3
   * - ss_m40_1v62
     - 1.62
     - 54.91
     - 9.24
     - none
     - 204
     - -6.89
     - 6.0
     - 1.4

At 1.62 V the comparator decides low 1 mV above the bench's trip point, after the bench's decision 100 mV
below it. Q rises only at the next period's 100 mV decision, and the bench reads that edge, 54.91 ns after the
clock. The tau printed for Q rising (20,319 ps) comes from that edge and means nothing.

Memory of the last decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision sweep (under Decisions near the trip point) ran at the bench's settings with ``python
benches/decision_sweep.py build/extracted/comparator.spice ss_m40_1v62 build/crossing_sweep/ss_m40_1v62 --settings
bench --corners study/corners.toml`` and the same command at ss_m40 without ``--corners``, on the code of commit
b936b66 with the script as changed alongside these notes. The netlist is signoff's extraction (``signoff extract
signoff/modulator.toml comparator``), the same as the bench's. The two ran side by side with other work on the
machine. The first trip point column is the bench's, from single decisions that each start at the operating point,
and the second is the sweep's own bisection of such decisions at reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - bench trip point (mV)
     - sweep.bisection_mv
     - sweep.trip_after_high_mv
     - sweep.trip_after_low_mv
     - sweep.memory_mv
     - sweep.wrong_decisions
     - time (s)
   * - ss_m40
     - -8.44
     - -8.50
     - -8.125
     - -8.125
     - 0
     - 0
     - 757
   * - ss_m40_1v62
     - -6.89
     - -6.93
     - -5.875
     - -5.875
     - 0
     - 0
     - 778

Both sweeps are clean, and after a high decision the comparator trips where it trips after a low one, to the
sweep's step of 0.25 mV. For a finer figure, the trip point of the second of two periods, the first 100 mV
below or above, was bisected in 16 steps in a copy of the bench's deck in a run folder of its own (the run.sp
and cells.spice that ``signoff sim`` leaves, on the code of commit b936b66, run with ``ngspice -b``).

.. list-table::
   :header-rows: 1

   * - Corner
     - trip point after a low decision (mV)
     - trip point after a high decision (mV)
     - memory (mV)
     - above the bench's trip point (mV)
   * - ss_m40
     - -8.095
     - -8.055
     - -0.040
     - 0.35 and 0.39
   * - ss_m40_1v62
     - -5.812
     - -5.788
     - -0.024
     - 1.08 and 1.10

The comparator leans away from its last decision by 0.02 to 0.04 mV, which is about the solver's scatter near the
trip point (see Bench cost). It does not remember which way it decided. It remembers that it decided: once
clocked, it trips about 1.1 mV above the trip point that the bench finds from the operating point, against 0.35 to
0.39 mV at 1.8 V, and the bench's input 1 mV above its own trip point (-5.89 mV) lies 0.08 to 0.10 mV below the
clocked trip point. Under Decisions near the trip point the sweeps at four corners already put the clocked trip
point up to 1 mV above the bench's, and at 1.62 V the gap exceeds the bench's 1 mV.

The node that keeps the decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same copy of the deck writes the comparator's internal nodes over the bench's sequence and over two single
decisions from the operating point, 1 mV either side of the bench's trip point, as in the bench's bisection. The
table gives them as CLK starts to rise: at 25.0 ns for the fresh start 1 mV above, at 75.0 ns for the decision
1 mV above after 100 mV below (the one that goes wrong at 1.62 V) and at 175.0 ns for the decision 1 mV below
after 100 mV above. In this cell the input pair's drains are the latch nodes themselves, and the precharge
switches sit on the same nets. The input devices' drain terminals in the extraction read within 4 uV of the
nets' main nodes there.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - ss_m40, fresh
     - ss_m40, after 100 mV below
     - ss_m40, after 100 mV above
     - ss_m40_1v62, fresh
     - ss_m40_1v62, after 100 mV below (wrong)
     - ss_m40_1v62, after 100 mV above
   * - tail
     - 0.495
     - 0.281
     - 0.288
     - 0.424
     - 0.208
     - 0.216
   * - latch_p
     - 1.8000
     - 1.7996
     - 1.7997
     - 1.6191
     - 1.6195
     - 1.6197
   * - latch_n
     - 1.8000
     - 1.7995
     - 1.7996
     - 1.6195
     - 1.6194
     - 1.6196
   * - latch_p less latch_n (mV)
     - 0.00
     - 0.10
     - 0.09
     - -0.41
     - 0.09
     - 0.08
   * - sense_p, sense_n
     - 0.000, 0.000
     - 0.000, 0.000
     - 0.000, 0.000
     - -0.001, 0.001
     - 0.000, 0.000
     - 0.000, 0.000
   * - set_n, reset_n
     - 1.800, 1.800
     - 1.800, 1.800
     - 1.800, 1.800
     - 1.610, 1.623
     - 1.620, 1.620
     - 1.620, 1.620
   * - Q, QB
     - 0.000, 1.800
     - 0.000, 1.800
     - 1.800, 0.000
     - 0.544, 0.912
     - 0.000, 1.620
     - 1.620, 0.000

After a decision the precharge switches bring both latch nodes back to VDD within 0.5 mV, and the sense inverters
and the drive inverters start every decision in the same state. The tail does not come back. While CLK is high the
tail switch holds it at VSS. While CLK is low nothing drives it but the input devices, from latch nodes at VDD,
and their current falls steeply as the tail rises towards their gate voltage less a threshold. In the 25 ns of
reset the tail climbs to 0.21 V (0.28 V at 1.8 V), against 0.42 V (0.50 V) at the operating point. The sign of the
last decision moves it by 7 to 8 mV. At 1.62 V the SR latch also starts from the operating point undecided, with Q
at 0.54 V and QB at 0.91 V.

To tell the tail from the rest, the copy's comparator holds the tail at a chosen voltage through 10 mS, switched
on over a window and off again 0.5 ns before CLK starts to rise. The bench's own figures then show which tail
voltage decides.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail before the decision
     - trip point (mV)
     - resolve, Q rising (ns)
     - resolve, Q falling (ns)
   * - ss_m40_1v62
     - left alone (the bench)
     - -6.89
     - 54.91
     - 9.24
   * - ss_m40_1v62
     - held at 0.208 V, its own value, from 60 to 74.4 ns
     - -6.89
     - 54.91
     - 9.24
   * - ss_m40_1v62
     - held at 0.425 V, its fresh-start value, from 60 to 74.4 ns
     - -6.89
     - 10.14
     - 9.24
   * - ss_m40_1v62
     - held at 0.208 V from 10 to 24.4 ns, before every single decision
     - -5.82
     - 9.30
     - 9.52
   * - ss_m40
     - held at 0.280 V from 10 to 24.4 ns, before every single decision
     - -8.10
     - 5.37
     - 5.49

Holding the tail at its own value changes nothing, so the hold itself does not disturb the decision. With the
tail given back its fresh-start value, the decision that went wrong goes high, and with the clocked tail before
the bench's single decisions, the bisection finds the clocked trip point (-5.82 mV against -5.81 and -5.79 mV
above) and both 1 mV decisions come within the row. The tail keeps the last decision, as a voltage about 0.2 V
below its rest, and the trip point moves 1.07 mV with it at 1.62 V and 0.34 mV at 1.8 V.

The slow node
~~~~~~~~~~~~~

From the same waveforms, the times from CLK at mid-rail until each latch node has moved 10 % of VDD from its
value at the edge, until the two latch nodes are 10 % of VDD apart, and until each later stage crosses mid-rail.
Both decisions are the bench's, with Q falling after 100 mV above: 1 mV and 10 mV below the trip point. Q at
10 % of VDD is the bench's resolve time.

.. list-table::
   :header-rows: 1

   * - Time from CLK (ns)
     - ss_m40, 1 mV
     - ss_m40_1v62, 1 mV
     - ss_m40, 10 mV
     - ss_m40_1v62, 10 mV
   * - latch_p moved 10 % of VDD
     - 0.75
     - 1.30
     - 0.79
     - 1.40
   * - latch_n moved 10 % of VDD
     - 0.73
     - 1.25
     - 0.74
     - 1.26
   * - latch node that ends high, at its lowest
     - 3.12
     - 5.83
     - 2.88
     - 5.57
   * - latch nodes 10 % of VDD apart
     - 3.79
     - 6.64
     - 3.08
     - 5.69
   * - sense_n at mid-rail
     - 4.02
     - 7.21
     - 3.67
     - 6.83
   * - reset_n at mid-rail
     - 4.61
     - 8.17
     - 4.20
     - 7.72
   * - QB at mid-rail
     - 5.00
     - 8.71
     - 4.57
     - 8.24
   * - Q at mid-rail
     - 5.26
     - 9.06
     - 4.83
     - 8.59
   * - Q at 10 % of VDD
     - 5.42
     - 9.24
     - 4.99
     - 8.78

The latch nodes are the slow node. At 1 mV they take 2.85 ns longer to split at 1.62 V, three quarters of the
3.82 ns that the decision loses, while the sense inverter, the drive inverter and the SR latch together take
2.60 ns against 1.63 ns. The regeneration itself hardly slows: tau with Q falling is 204 ps against 187 ps,
and the 10 mV decision loses nearly as much as the 1 mV one. The time goes before regeneration. Both latch nodes
fall together through their input devices, 10 % of VDD in 1.25 to 1.40 ns against 0.73 to 0.79 ns, down to
about 40 % of VDD (0.67 V against 0.76 V at 1 mV), and only then does the one that ends high turn back, 5.83 ns
after the edge against 3.12 ns. The input devices' gates sit at VDD/2, 0.81 V against 0.9 V, at the slow
corner and -40 C, so they carry much less current (see Sizing for why the low side falls only through its input
device). The fresh start's 1 mV decision with Q rising takes 9.35 ns, with the latch nodes 10 % of VDD apart at
7.00 ns (5.40 and 3.88 ns at 1.8 V).

At this crossing the row thus fails for two reasons together. The bench's trip point comes from a fresh start
while the tail of a clocked comparator starts 0.2 V lower, which puts its 1 mV step on the wrong side of the
clocked trip point. And the latch nodes are slow enough that even right decisions at 1 mV take 9.2 to 10.1 ns,
with 10.14 ns for the rising one when the tail starts at its fresh value. Whether the trial layout's misses at
125 C under Results come from the same tail was not checked.

Run times
---------

The whole of ``signoff run signoff/modulator.toml`` at commit 712465a took 78 s of wall time and 323 s of user
and system time on the shared eight-core machine (``time signoff run signoff/modulator.toml``). That covers drc,
lvs, extraction, the nine corners of the bench and the build, extraction and nine runs of the planted fault.
ngspice's own times for those 18 runs were 12 to 21 s each while they ran side by side.

The whole of ``.ci/run`` in a fresh clone at commit fa18899, before the bench was made cheaper, pinned to two
cores with ``taskset -c 0,1`` and an empty HOME, took 569 s. That covered the virtual environment, the build,
signoff's extraction, 86 unit tests in 201 s and ``signoff run signoff/modulator.toml`` with its nine comparator
runs in 352 s.

The whole of ``.ci/run`` in a fresh clone at commit 07112c3, with the cheaper bench, the primitive grid and
the three planted faults of signoff/modulator.toml, pinned to two cores with ``taskset -c 0,1`` and an empty
HOME, took 411 s of wall time (other work ran on the machine's other cores meanwhile). That covered the virtual
environment, the build of the comparator and the 54 grid cells, the guard-ring check, signoff's extraction, 440
unit tests in 176 s, ``signoff run signoff/primitives.toml`` and ``signoff run signoff/modulator.toml``.
