MiM unit array
==============

The modulator's C1 (2.5 pF) and C2 (10 pF) are one array of equal sky130_fd_pr__cap_mim_m3_1 units, four
for C1 and sixteen for C2, placed so that both groups have their centroid at the centre of the array. Both
bottom plates go to VSS, so the array has one bottom plate for all groups, a met3 sheet under every unit, and
a top plate per group. The same generator draws any number of groups with integer ratios, and an optional
ring of dummy units around them.

The generator is ``mim_array(layout, ratios, w, l, rows, columns, dummies=False)``. Each unit is a capm
rectangle of w by l um (w along x, as Magic extracts it), and the core holds rows by columns units, shared
among the groups in the given ratios. The cell is named after every parameter, for example
mim_1to4_w17p5_l17p5_4x5_ring. The subcircuit has one line per unit, working units and dummies alike, with
the top plate first and no m=::

    XU1_1 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Connects
   * - T1 ... Tn
     - met4 spine beside the array
     - the top plates of group 1 ... n, in the order of ``ratios``
   * - BOT
     - met3 sheet, labelled on its margin below the units
     - every bottom plate, dummies included
   * - DUMMY (with dummies)
     - met4 ring through the dummy units
     - the dummies' top plates

A single group (``ratios = [1]``) gives a plain array with one top plate, such as the modulator's VCM
decoupling capacitor of three 17.5 um units in a row (1 x 3). Every unit belongs to T1, each row has one bus
to a spine on the left, and the ports are T1 and BOT, with DUMMY when there is a ring.

The dummies' top plates have a port of their own. A dummy whose top plate were tied to BOT would be a
capacitor shorted on itself, which LVS drops, so nothing would check that the ring is drawn and wired. With
its own port every dummy is compared like a working unit, and the level above ties DUMMY to the net of the
bottom plate. In the modulator that is VSS.

Layout
------

The units stand on a pitch of w + 0.84 um and l + 0.84 um, so neighbouring capm rectangles are exactly
capm.2a apart. The met3 sheet reaches 0.5 um beyond the outermost capm. A working unit's top plate is
reached through a small met4 pad (2.13 by 1.18 um) with a 2 x 2 block of via3 onto the capm and a via4 up
to a met5 bus. Each group has one bus across every row that holds one of its units. The buses of a row are
stacked at a pitch of 3.2 um in the middle of the row and at least 0.38 um inside it, so buses of neighbouring rows stay 1.6 um
apart across the gap. Each bus ends on a met4 spine outside the sheet, with a via4 at the crossing. Groups 1,
3, ... have their spines on the left and groups 2, 4, ... on the right, which keeps the buses of
neighbouring groups from running side by side along the whole row. Each dummy has a via3 block under a met4
ring of pad width that runs through the centres of the ring's units.

The pad is small because of how Magic extracts a MiM. It counts met4 over met3 as 84 aF/um2 even where the
capm lies between them and carries the met4's own potential. In a probe run of Magic alone on one 10 um
unit, met4 over the whole capm (as the kit's Magic cell draws it at its default contact coverage) added 10.26 fF to the 206 fF device, which is
5.0 %, and a 2 um pad added 0.94 fF. The capm itself carries the charge from the pad to the rest of the
plate. Neither the kit's model nor the extraction gives that path a resistance, so no figure here depends on it.

The least unit follows from the pad and the buses. The width must hold the pad with its via3 0.14 um inside
the capm (capm.4), so w is at least 2.23 um. The length must hold one bus per group, so l is at least
3.2 n - 1.6 + 0.76 um for n groups, which is 2.36 um for one group, 5.56 um for two and 8.76 um for three.
All are above the kit's least of 1 um (capm.1).

Layers and rules
----------------

The values are in poise_sigma/tech.py with the names of the kit's KLayout deck. Magic's deck has the same
values, counted from the grown contacts it makes of via3 and via4.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Where it binds
   * - capm.1, capm width
     - 1.0 um
     - below the generator's least unit
   * - capm.2a, capm spacing
     - 0.84 um
     - the gap between units, used exactly
   * - capm.3, met3 enclosure of capm
     - 0.14 um
     - the sheet's 0.5 um margin
   * - capm.4, capm enclosure of via3
     - 0.14 um
     - the via3 block in the pad
   * - via3.1, via3.2
     - 0.2 um, 0.2 um
     - the via3 blocks
   * - m4.3, met4 enclosure of via3
     - 0.065 um
     - at least 0.09 um in the pad, 0.29 um in the dummy ring
   * - via4.1, via4.2
     - 0.8 um, 0.8 um
     - one via4 per pad and per bus on its spine
   * - via4.4, met4 enclosure of via4
     - 0.19 um
     - the pad's height of 1.18 um, the spine's width of 1.6 um
   * - m5.1, m5.2, met5 width and spacing
     - 1.6 um, 1.6 um
     - the bus pitch of 3.2 um and the 0.38 um inset
   * - m5.3, met5 enclosure of via4
     - 0.31 um
     - the bus's ends
   * - m5.4, met5 area
     - 4.0 um2
     - every bus is longer than 2.5 um

Magic reads a via3 on capm as a MiM contact (mimcc) and a via4 as a contact of its own, and both sit on
met4, where they must not overlap. The via3 block therefore keeps 0.2 um clear of the via4's grown contact
inside the pad. The rules on separate bottom plates (capm.2b, 1.2 um) and on unrelated met3 near capm
(capm.11, 0.5 um in the KLayout deck and 1.34 um in Magic's) never apply to one sheet.

Pattern
-------

Each core unit is paired with its mirror through the centre of the array, and both units of a pair go to the
same group, so every group's centroid is exactly the centre. When rows and columns are both odd the centre
unit is its own mirror, and the one group with an odd count takes it. The pairs are dealt out from the centre
outwards, each to the group that is furthest behind its share. Among the free pairs within one pitch of the
innermost one, a group takes the pair furthest from its own units. This spreads every group over the
whole array. For 1 : 4 on 4 x 5 (top row first):

.. code-block:: text

    1 2 2 2 2
    2 2 2 1 2
    2 1 2 2 2
    2 2 2 2 1

The ratios must divide rows x columns. A pattern of this kind exists only when every group has an even count,
or when rows and columns are both odd and exactly one group has an odd count. Any other case (1 : 3 on 2 x 2,
1 : 1 : 1 on 1 x 3, 1 : 1 on 3 x 2) raises a ValueError. So do an empty list of ratios, a ratio that is not a
positive whole number, w or l under 1 um, off the 5 nm grid or under the least unit above, rows or columns
under 1, and a dummies value that is not true or false. Every check runs before anything is drawn.

tests/test_mim.py reads the groups back from the drawn layout. It follows each met5 bus to the via4 on its
labelled spine and takes the capm rectangles under the bus's other via4s. Every grid point and six more
sizes, one of them a single group with dummies, must have each group's centroid within half a pitch of the
array's centre in x and in y. The one-group array of the grid must give one line per unit on T1 and BOT and
a single bus that reaches all three units. A pattern with the two groups side by side must fail, as must a
pattern 0.625 pitch off in x or y, while one exactly 0.5 pitch off passes. A pattern in which only the small group is off fails whichever group that is.

Grid
----

All six points pass ``signoff run signoff/primitives.toml --only drc,lvs,pex`` (the kit's KLayout deck and
Magic's full rules, LVS and extraction), with the other 62 grid cells (68 of 68, at commit cfb48ef). The
areas are those of the grid cells, which include the substrate ring that the grid adds.

.. list-table::
   :header-rows: 1

   * - Grid cell
     - Point
     - Area (um2)
   * - grid_mim_1to1_w2p23_l5p56_2x2
     - the least unit for two groups, 1 : 1
     - 190.3
   * - grid_mim_1to1_w6_l6_4x4_ring
     - 1 : 1 with dummies
     - 2,058.6
   * - grid_mim_1to4_w12_l8_2x5
     - 1 : 4, oblong units
     - 1,410.8
   * - grid_mim_1to4_w17p5_l17p5_4x5_ring
     - 1 : 4 with dummies, the modulator's C1 and C2
     - 15,147
   * - grid_mim_1to1to2_w9_l9_4x4_ring
     - three groups, 1 : 1 : 2, with dummies
     - 4,134.2
   * - grid_mim_1_w17p5_l17p5_1x3
     - one group, the modulator's VCM decoupling
     - 1,224.8

The modulator's array spends 22 of its 42 units on the dummy ring. Without the ring the same 20 units would
take about 6,700 um2 of unit pitch, against the plan's estimate of 9,500 um2 for all 14.5 pF of MiM.

Unit capacitance
----------------

benches/mim_unit.sp runs on the extracted grid cell of the modulator's array. It drives T1 alone with 1 V at
1 MHz and every other port at AC ground, then T2 alone, and divides each group's capacitance by its units.
It prints ``unit1_ff`` and ``unit2_ff``, the hand value ``hand_ff``, and ``error_pct`` once for each group,
the distance of the unit value from the hand value in per cent. The row mim_unit_error_pct holds both
error_pct values to at most 5 % at all nine corners, because the cap setting of the corner moves the
model's coefficients.

The kit's model in the combined libraries is C = ca (w + dw) (l + dw). That is an area term ca w l and a
perimeter term of ca dw / 2 per um of edge, plus ca dw^2. The corner's cap setting moves both coefficients,
and the bench takes them from the corner's own parameters (sw_cap_mim_ca and sw_cap_mim_dw).

.. list-table::
   :header-rows: 1

   * - Cap setting (corners)
     - ca (fF/um2)
     - dw (um)
     - Hand value, 17.5 um unit (fF)
   * - typical (tt)
     - 2.00
     - 0.150
     - 623.05
   * - high (ss)
     - 2.23
     - 0.245
     - 702.19
   * - low (ff)
     - 1.78
     - 0.055
     - 548.56

The figures below are from ``signoff run signoff/primitives.toml --only spec``. Temperature does not move
the model, so the three corners of each process give the same figures. The wiring adds the same capacitance
at every corner, 14.59 fF per unit for C1 and 5.44 fF per unit for C2, so the error is largest where the
unit is smallest (ff).

.. list-table::
   :header-rows: 1

   * - Corners
     - C1 per unit (fF)
     - C2 per unit (fF)
     - error_pct, C1
     - error_pct, C2
   * - tt_m40, tt_27, tt_125
     - 637.63
     - 628.49
     - 2.34
     - 0.87
   * - ss_m40, ss_27, ss_125
     - 716.78
     - 707.63
     - 2.08
     - 0.77
   * - ff_m40, ff_27, ff_125
     - 563.14
     - 554.00
     - 2.66
     - 0.99

C1 carries more wiring per unit because its four units need four buses, each as long as the way to its
farthest unit. In the extracted netlist its 58.3 fF of wiring is 32.4 fF to BOT, 11.4 fF to T2, 12.7 fF
to VSS and 1.8 fF to DUMMY. Most of the part to BOT is the buses over the sheet. Their 261 um of length
over it, with Magic's met5-over-met3 coefficients (19.63 aF/um2 of area and 54.15 aF/um of fringe on each
edge), gives 36.5 fF by hand.

Note that the 5 % limit is about as large as Magic's extra met4-over-met3 capacitance for a unit covered in
met4. A 10 um unit drawn that way would use the whole limit on that alone, so the limit holds for this
array only because its pads are small.

Hand value
----------

tests/test_mim_unit.py reads ca and dw from the kit's parameter files for the three cap settings (nominal
plus the corner term, with the Monte Carlo term at zero) and computes the hand values in the table above.
On the schematic netlist, where every unit is exactly the model, the bench must give the hand value within
1 ppm for each of the three settings, with that setting's file included after the typical models so that
its ca and dw replace theirs. On the extracted array both unit values must lie between the hand value and 5 % above it,
since wiring only adds capacitance. They came out 2.3 % and 0.9 % above it. A stand-in of two ideal
capacitors of 2.5 and 10 pF, and the same swapped, must read back exactly on the right ports, so a swapped
group, a wrong unit count or a sign would show. A missing cell and a garbled, missing or doubled
coefficient fail.

Planted fault
-------------

tests/faults/mim_spacing_cut.patch draws the first two units of every array's bottom row 0.15 um each towards
the other, so their capm rectangles are 0.54 um apart against capm.2a's 0.84 um. Its entry in
signoff/primitives.toml expects drc to fail on the modulator's array, and
``signoff run signoff/primitives.toml --only faults`` reports it caught by
drc:grid_mim_1to4_w17p5_l17p5_4x5_ring/capm.2a (KLayout, one error at 17.92, 8.75).
