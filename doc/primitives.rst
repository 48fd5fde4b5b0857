Primitives
==========

Each primitive is a Python function on klayout.db that draws one cell and writes its SPICE subcircuit from the
same parameters. The cell's name is made from the parameters, so two calls with the same parameters give the
same cell, and bad parameters raise a ValueError that names the parameter before anything is drawn.

.. list-table::
   :header-rows: 1

   * - Generator
     - Module
     - Kit devices
     - Ports
   * - device
     - poise_sigma/primitives/mos.py
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8
     - D G S B
   * - input_pair
     - poise_sigma/primitives/mos.py
     - nfet_01v8, pfet_01v8
     - DA DB GA GB S B
   * - cross_pair
     - poise_sigma/primitives/mos.py
     - nfet_01v8, pfet_01v8
     - DA DB S B
   * - guard_ring
     - poise_sigma/primitives/guard.py
     - none (tap, licon, li1, met1)
     - VSS (ptap) or VDD (ntap)
   * - switch
     - poise_sigma/primitives/switch.py
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8
     - A B OFF VDD VSS (nmos), A B ON VDD VSS (pmos, tgate)
   * - resistor_pair
     - poise_sigma/primitives/resistor.py
     - res_xhigh_po
     - A1 A2 B1 B2 VSS
   * - mim
     - poise_sigma/primitives/mim.py
     - sky130_fd_pr__cap_mim_m3_1
     - T1 ... Tn BOT, and DUMMY with dummies

The switch cells are described in doc/switch.rst, the resistor pair in doc/resistor.rst and the MiM array in
doc/mim.rst. The MOS primitives have no taps of their own. The block that uses them puts its PMOS devices
inside an n-well (ntap) ring and everything inside a substrate (ptap) ring, as the comparator does.

The parameter grid
------------------

tests/cases/primitive_points.toml lists every point at which the primitives are judged alone: for each MOS
primitive the smallest legal size, a typical size, a large size and the longest L we use, in both flavours, and
the odd cases a user will hit (one finger, a pair without dummies, the smallest ring, a long flat ring and a
tall narrow one). The switch cells, resistor pairs and MiM arrays have points of their own, which their pages
list. poise_sigma/grid.py wraps each point so that it is clean alone, because a bare transistor
fails Magic's latch-up rules (no tap) and a bare ring gives LVS no device:

.. list-table::
   :header-rows: 1

   * - Point
     - Wrapper
     - Ports of the grid cell
   * - NMOS primitive
     - a ptap ring, the body on its VSS
     - the primitive's ports without B, then VSS
   * - PMOS primitive
     - an ntap ring, the body on its VDD, inside a ptap ring
     - the primitive's ports without B, then VDD and VSS
   * - guard ring
     - a least-size nfet_01v8 beside it (its D, G and S become ports), and a ptap ring round both for an
       ntap ring
     - the ring's port, D G S, and VSS for an ntap ring
   * - switch cell
     - a ptap ring; the cell draws its own n-well ring round its PMOS row
     - the cell's ports, with VSS joined to the ring's in the configuration
   * - resistor pair
     - a ptap ring, which also ties the segments' body, the substrate, to VSS
     - the pair's ports, with VSS joined to the ring's in the configuration
   * - MiM array
     - a ptap ring, which touches no net of the array
     - the array's ports, then VSS

Each grid cell is named ``grid_`` and the primitive's name, and every port is labelled in its top cell on the
metal of its pins (met1, or met3 and met4 for the MiM array).
``make`` writes the grid cells to build/gds and build/spice and the list of cells to build/grid/cells.toml,
which signoff/primitives.toml includes. The configuration therefore always judges exactly the points in the
file, and tests/test_grid.py checks that the list, the cells and their labels agree.

Characterisation
----------------

signoff/primitives.toml also holds rows of our own on one representative of each kind. Each figure is
compared with a hand value once, in a unit test.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Limit
     - Hand comparison
   * - input_pair_offset_sigma_mv
     - the comparator's input pair, 30 samples at tt_27
     - sigma at most 4 mV
     - the kit's threshold mismatch coefficient, doc/input_pair.rst
   * - switch_ron_ohm
     - a mid-rail converter switch, 8 x 6 / 0.15 um of nfet_01v8_lvt, nine corners
     - at most 150 Ohm
     - the binned model card at tt_27, doc/switch.rst
   * - resistor_ratio_mismatch_pct
     - Rin and Rfb, 5.73 um wide, 100 squares each in two segments, ABBA, 300 samples at tt_27
     - the mean plus 3 sigma at most 0.35 %, and the mean less 3 sigma at least -0.35 % by signoff's sign rule
     - the kit's mismatch coefficient and a Monte Carlo of 300 pairs, doc/resistor.rst
   * - resistor_pair_kohm
     - the same pair, nine corners
     - 125 to 285 kOhm
     - the kit's sheet and head resistance at tt, doc/resistor.rst
   * - mim_unit_error_pct
     - the modulator's 1 : 4 MiM array of 17.5 um units with dummies, nine corners
     - at most 5 % from the hand value per unit
     - the kit's area and perimeter coefficients, doc/mim.rst

Results
-------

In ``.ci/run`` on a fresh clone at commit f93ec74, pinned to two cores with ``taskset -c 0,1`` and an empty
HOME, ``signoff run signoff/primitives.toml`` ended SIGNOFF PASS: all 65 grid cells passed drc (the kit's
KLayout deck and Magic's full rules), lvs and pex, the six characterisation items passed, and both planted
faults (LVTN left out, a MiM spacing cut) were caught. The whole of that ``.ci/run``, with the modulator's
configuration and 602 unit tests, took 484 s of wall time.
