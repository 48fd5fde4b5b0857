.. Written by python3 benches/sndr_runs.py build/sndr_long --form long --keep-warmup --reuse --jobs 4 --out doc/modulator at commit 652f9a3.

.. list-table:: The sndr bench and the numpy loop
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - numpy SNDR, least to most (median)
     - THD (dBc)
     - numpy THD, median (dBc)
     - model_gap_db
     - noise_gap_db
     - settle_words
     - tone (dBFS)
     - ngspice elapsed (s)
   * - ff_125
     - 61.2
     - 59.5 to 63.6 (61.8)
     - -62.5
     - -63.2
     - 0.00
     - -0.44
     - 3
     - -6.00
     - 1964
   * - ff_27
     - 60.8
     - 59.5 to 63.6 (62.0)
     - -62.2
     - -63.5
     - 0.00
     - -0.51
     - 3
     - -6.01
     - 1796
   * - ff_m40
     - 60.9
     - 59.5 to 63.6 (62.0)
     - -62.2
     - -63.5
     - 0.00
     - -1.75
     - 4
     - -6.02
     - 1963
   * - ss_125
     - 67.1
     - 63.0 to 67.3 (65.5)
     - -72.1
     - -69.6
     - 0.00
     - -0.28
     - 5
     - -5.99
     - 1829
   * - ss_27
     - 66.9
     - 63.0 to 67.3 (64.7)
     - -70.2
     - -68.7
     - 0.00
     - -0.93
     - 5
     - -5.99
     - 1908
   * - ss_m40
     - 67.7
     - 62.5 to 67.3 (64.7)
     - -72.9
     - -68.7
     - 0.00
     - -1.34
     - 5
     - -6.00
     - 2085
   * - tt_125
     - 64.5
     - 64.9 to 68.1 (66.5)
     - -66.9
     - -71.4
     - 0.44
     - -1.68
     - 4
     - -5.99
     - 1818
   * - tt_27
     - 65.2
     - 65.2 to 68.1 (66.2)
     - -67.9
     - -70.9
     - 0.04
     - -1.15
     - 4
     - -6.00
     - 1998
   * - tt_m40
     - 66.2
     - 65.2 to 68.1 (66.3)
     - -69.7
     - -71.7
     - 0.00
     - +0.12
     - 4
     - -6.01
     - 2045
