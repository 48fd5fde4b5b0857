.. Written by .venv/bin/python benches/converter_sizing.py --out doc/converter/sizing.rst at commit 69ed842 with uncommitted changes; edit the script, not this page.

Switch sizing with XSPICE phases
================================

The switches were sized in a schematic testbench in which the XSPICE model of the phase generator drives the four
stages through its dac bridges (0 V to VIN, 0.3 ns edges). Each stage is the converter's own, with the switch
cells' gate inverters on VIN and the 10 pF flying MiM array, and the output MiM array of 20 pF carries a 100 uA
load. VIN and the load rise together 10 ns into the run, and every figure below is taken over the last 15 of 25
periods at 20 MHz. The efficiency is output power over the power drawn from VIN. It leaves out the phase generator,
whose current this testbench does not draw from VIN, so it reads higher than the converter's own bench. The ripple
is the peak to peak of VOUT over the window.

The runs were made without bottom-plate capacitance unless a table says otherwise. VOUT moved by at most 0.04 mV
between the first and the last period of the window in any run, so every run had settled.

.. list-table:: Switch sizes of each set (fingers x W/L in um)
   :header-rows: 1

   * - Sizes
     - input
     - top_out
     - bottom_out
     - ground
   * - own
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - all x0.5
     - pfet_01v8 1 x 2.5/0.15
     - nfet_01v8_lvt 1 x 2.5/0.15
     - nfet_01v8_lvt 1 x 2.5/0.15
     - nfet_01v8 1 x 0.5/0.15
   * - all x1.5
     - pfet_01v8 3 x 2.5/0.15
     - nfet_01v8_lvt 3 x 2.5/0.15
     - nfet_01v8_lvt 3 x 2.5/0.15
     - nfet_01v8 1 x 1.5/0.15
   * - all x2
     - pfet_01v8 4 x 2.5/0.15
     - nfet_01v8_lvt 4 x 2.5/0.15
     - nfet_01v8_lvt 4 x 2.5/0.15
     - nfet_01v8 2 x 1/0.15
   * - input x0.5
     - pfet_01v8 1 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - input x2
     - pfet_01v8 4 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - top_out x0.5
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 1 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - top_out x2
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 4 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - bottom_out x0.5
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 1 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - bottom_out x2
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 4 x 2.5/0.15
     - nfet_01v8 1 x 1/0.15
   * - ground x0.5
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 1 x 0.5/0.15
   * - ground x2
     - pfet_01v8 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8_lvt 2 x 2.5/0.15
     - nfet_01v8 2 x 1/0.15

Sizes around the converter's own
--------------------------------

The sizes are chosen at ss_m40. Every set was run at a stage delay of 6.25 ns. At ss_m40 the converter's own sizes
give 0.855 V at 90.2 % and 1.5 mV of ripple. The highest efficiency there is 90.2 % (the converter's own sizes),
and the lowest VOUT 0.823 V (set all x0.5).

.. list-table:: Sizes at three corners (efficiency without the phase generator)
   :header-rows: 1

   * - Sizes
     - VOUT at ss_m40 (V)
     - efficiency at ss_m40 (%)
     - ripple at ss_m40 (mV)
     - VOUT at tt_27 (V)
     - efficiency at tt_27 (%)
     - ripple at tt_27 (mV)
     - VOUT at ff_125 (V)
     - efficiency at ff_125 (%)
     - ripple at ff_125 (mV)
   * - own
     - 0.8551
     - 90.2
     - 1.5
     - 0.8576
     - 90.2
     - 2.3
     - 0.8556
     - 86.8
     - 4.1
   * - all x0.5
     - 0.8227
     - 88.8
     - 1.0
     - 0.8277
     - 88.9
     - 1.7
     - 0.8265
     - 85.7
     - 2.9
   * - all x1.5
     - 0.8647
     - 89.3
     - 2.1
     - 0.8650
     - 88.8
     - 3.1
     - 0.8621
     - 85.6
     - 5.0
   * - all x2
     - 0.8687
     - 87.7
     - 2.5
     - 0.8675
     - 87.1
     - 3.9
     - 0.8641
     - 83.6
     - 5.9
   * - input x0.5
     - 0.8477
     - 90.2
     - 3.0
     - 0.8507
     - 90.1
     - 3.8
     - 0.8497
     - 87.0
     - 3.8
   * - input x2
     - 0.8585
     - 89.0
     - 2.5
     - 0.8604
     - 88.7
     - 4.7
     - 0.8578
     - 85.2
     - 7.1
   * - top_out x0.5
     - 0.8470
     - 90.1
     - 3.1
     - 0.8518
     - 90.1
     - 4.3
     - 0.8505
     - 87.0
     - 6.2
   * - top_out x2
     - 0.8589
     - 89.3
     - 3.5
     - 0.8602
     - 89.0
     - 3.5
     - 0.8578
     - 85.7
     - 3.4
   * - bottom_out x0.5
     - 0.8472
     - 89.8
     - 3.3
     - 0.8520
     - 89.9
     - 3.6
     - 0.8510
     - 86.6
     - 3.5
   * - bottom_out x2
     - 0.8588
     - 89.8
     - 3.1
     - 0.8600
     - 89.5
     - 4.4
     - 0.8574
     - 86.3
     - 6.8
   * - ground x0.5
     - 0.8442
     - 89.2
     - 3.2
     - 0.8458
     - 89.0
     - 5.3
     - 0.8427
     - 85.6
     - 7.8
   * - ground x2
     - 0.8584
     - 90.2
     - 2.8
     - 0.8611
     - 90.0
     - 3.9
     - 0.8593
     - 87.0
     - 4.3

Stage delay
-----------

The converter's own sizes were run with the four stages' phases offset by the given delay from stage to stage. The
in-phase row has a delay of 1 ps, the least that XSPICE takes. At tt_27 the ripple is least at a stage delay of
6.25 ns (2.3 mV) and greatest with the stages in phase (22.5 mV). At ss_m40 the ripple is least at a stage delay of
6.25 ns (1.5 mV) and greatest with the stages in phase (16.2 mV).

.. list-table:: Stage delay at tt_27 and ss_m40 (efficiency without the phase generator)
   :header-rows: 1

   * - Stage delay (ns)
     - VOUT at tt_27 (V)
     - efficiency at tt_27 (%)
     - ripple at tt_27 (mV)
     - VOUT at ss_m40 (V)
     - efficiency at ss_m40 (%)
     - ripple at ss_m40 (mV)
   * - in phase
     - 0.8597
     - 90.2
     - 22.5
     - 0.8561
     - 90.3
     - 16.2
   * - 2
     - 0.8591
     - 90.4
     - 15.5
     - 0.8558
     - 90.4
     - 11.3
   * - 3
     - 0.8585
     - 90.1
     - 12.4
     - 0.8556
     - 90.2
     - 8.9
   * - 4.5
     - 0.8579
     - 90.0
     - 7.8
     - 0.8553
     - 90.2
     - 5.5
   * - 6.25
     - 0.8576
     - 90.2
     - 2.3
     - 0.8551
     - 90.2
     - 1.5
   * - 8
     - 0.8577
     - 90.0
     - 6.6
     - 0.8552
     - 90.1
     - 4.8
   * - 10
     - 0.8577
     - 90.1
     - 5.8
     - 0.8552
     - 90.2
     - 4.4
   * - 12.5
     - 0.8578
     - 90.0
     - 6.8
     - 0.8552
     - 90.3
     - 4.8

Bottom-plate capacitance
------------------------

The converter's own sizes were run at a stage delay of 6.25 ns with and without 0.087 pF from each flying array's
bottom plate to VSS, the value from extraction. At ss_m40 the bottom plate takes the efficiency from 90.2 to 84.9 %
and the ripple from 1.5 to 3.2 mV.

.. list-table:: Bottom-plate capacitance (efficiency without the phase generator)
   :header-rows: 1

   * - Bottom plate
     - VOUT at ss_m40 (V)
     - efficiency at ss_m40 (%)
     - ripple at ss_m40 (mV)
     - VOUT at tt_27 (V)
     - efficiency at tt_27 (%)
     - ripple at tt_27 (mV)
     - VOUT at ff_125 (V)
     - efficiency at ff_125 (%)
     - ripple at ff_125 (mV)
   * - none
     - 0.8551
     - 90.2
     - 1.5
     - 0.8576
     - 90.2
     - 2.3
     - 0.8556
     - 86.8
     - 4.1
   * - 0.087 pF a stage
     - 0.8535
     - 84.9
     - 3.2
     - 0.8557
     - 84.8
     - 4.0
     - 0.8534
     - 81.8
     - 5.3
