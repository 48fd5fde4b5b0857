.. Written by python3 benches/loop_comparison.py build/extracted/modulator.spice --corners tt_27 ss_m40 ff_125 --folder build/loop_comparison --out doc/modulator/loop_comparison.rst at commit 3ebe229.

.. list-table:: R and C of the extracted loop as ngspice gives them
   :header-rows: 1

   * - Part
     - Values file
     - tt_27
     - ss_m40
     - ff_125
   * - Rin (kOhm)
     - 200
     - 200 (+0.00 %)
     - 229.99 (+15.00 %)
     - 169.98 (-15.01 %)
   * - Rfb (kOhm)
     - 202
     - 202 (+0.00 %)
     - 232.29 (+15.00 %)
     - 171.69 (-15.01 %)
   * - R2 (MOhm)
     - 2
     - 2.1547 (+7.73 %)
     - 2.4779 (+23.89 %)
     - 1.8314 (-8.43 %)
   * - divider, VDD side (MOhm)
     - 1
     - 1.0773 (+7.73 %)
     - 1.2389 (+23.89 %)
     - 0.91571 (-8.43 %)
   * - divider, VSS side (MOhm)
     - 1
     - 1.0773 (+7.73 %)
     - 1.2389 (+23.89 %)
     - 0.91572 (-8.43 %)
   * - C1 with wiring (pF)
     - 1.25
     - 1.2875 (+3.00 %)
     - 1.4458 (+15.66 %)
     - 1.1385 (-8.92 %)
   * - C2 with wiring (pF)
     - 5
     - 5.0698 (+1.40 %)
     - 5.703 (+14.06 %)
     - 4.4739 (-10.52 %)
   * - VCM decoupling with wiring (pF)
     - 2
     - 1.9307 (-3.46 %)
     - 2.1682 (+8.41 %)
     - 1.7073 (-14.64 %)
   * - body of Rin (fF)
     -
     - 343.81
     - 409.13
     - 278.49
   * - body of Rfb (fF)
     -
     - 347.23
     - 413.2
     - 281.25
   * - body of R2 (fF)
     -
     - 46.204
     - 54.983
     - 37.425
   * - MiM unit (fF)
     -
     - 623.04
     - 702.19
     - 548.56
   * - Rfb / Rin
     - 1.01000
     - 1.01001
     - 1.01001
     - 1.01001

.. list-table:: DC figures of the numpy loop fed those R and C
   :header-rows: 1

   * - Corner
     - Trip point (mV)
     - Record
     - gain error, signed (%)
     - gain error (%)
     - offset (mV)
     - INL (% of VDD)
   * - tt_27
     - -9.125
     - CI window (0 settling, sinc3 of 128)
     - +0.160
     - 0.160
     - +18.24
     - 0.0521
   * - tt_27
     - -9.125
     - long run (18000 after 2000)
     - +0.133
     - 0.133
     - +18.18
     - 0.0480
   * - ss_m40
     - -8.125
     - CI window (0 settling, sinc3 of 128)
     - +0.448
     - 0.448
     - +16.01
     - 0.0244
   * - ss_m40
     - -8.125
     - long run (18000 after 2000)
     - +0.389
     - 0.389
     - +15.99
     - 0.0160
   * - ff_125
     - -8.875
     - CI window (0 settling, sinc3 of 128)
     - +0.041
     - 0.041
     - +17.81
     - 0.0350
   * - ff_125
     - -8.875
     - long run (18000 after 2000)
     - +0.033
     - 0.033
     - +17.84
     - 0.0381

.. list-table:: Densities of the numpy loop
   :header-rows: 1

   * - Corner
     - Record
     - 10 % of VDD
     - 25 % of VDD
     - 50 % of VDD
     - 75 % of VDD
     - 90 % of VDD
   * - tt_27
     - CI window
     - 0.108497
     - 0.259750
     - 0.509820
     - 0.760550
     - 0.911811
   * - tt_27
     - long run
     - 0.109167
     - 0.259778
     - 0.510056
     - 0.760444
     - 0.911778
   * - ss_m40
     - CI window
     - 0.107456
     - 0.257813
     - 0.508903
     - 0.760054
     - 0.910183
   * - ss_m40
     - long run
     - 0.107722
     - 0.257944
     - 0.508889
     - 0.759889
     - 0.910444
   * - ff_125
     - CI window
     - 0.109037
     - 0.259796
     - 0.509675
     - 0.760003
     - 0.910439
   * - ff_125
     - long run
     - 0.109000
     - 0.259833
     - 0.509722
     - 0.760000
     - 0.910444
