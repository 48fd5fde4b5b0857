Design review
=============

This table follows each finding of the plan's review ("Design review of the plan") and the two cases of the
second review, through to the circuit, bench or test that answers it. A part that is not built yet names the
work that will build it; its row on signoff/pending keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - CI on two cores at nine corners with a 30-sample Monte Carlo overruns 100 core-minutes when records
       are counted in time rather than in clock periods.
     - high
     - Records are counted in clock periods. The comparator bench runs 16 single decisions of one period
       (two end checks and a 14-step bisection) and then a sequence of eight periods, 24 periods in all
       against the plan's 40. It runs with KLU and a 50 ps step limit.
     - ngspice's own run time of the comparator bench per setting at tt_27, ss_125 and ss_m40 (about 12 s
       a run as chosen, against 62 to 67 s before), and the wall time of a whole ``.ci/run`` pinned to two
       cores (569 s, before the bench was made cheaper), in doc/comparator.rst. The loop benches are not
       built yet (the modulator).
   * - R2
     - sndr from power-on with every decimated word in the FFT reads 8 to 10 dB.
     - high
     - The sizing study finds that the short form settles within 6 words from power-on at ss_m40 in 32 runs,
       so the sndr bench drops 8 (poise_sigma/sizing/values.toml, doc/sizing.rst). The sndr bench is not built
       yet.
     - tests/test_spectrum.py: a record that keeps its fill words is refused as not settled. The study's
       warm-up runs read -6.2 to 10.9 dB with the fill words kept.
   * - R3
     - Rin and Rfb drawn 0.69 um wide give a 30-sample gain error near the 2 % row.
     - high
     - Not built yet. The resistor pair is drawn 5.73 um wide.
     - Not built yet (resistor pairs and MiM arrays, the ratio Monte Carlo; the gain bench).
   * - R4
     - The first plan's converter ripple is ten times the 20 mV row.
     - medium
     - Not built yet. See also C2, which finds the plan's own fix short by a factor of two.
     - Not built yet (the converter bench at tt_27, ss_m40 and ff_125).
   * - R5
     - Transmission gates at VOUT sized at tt leave VOUT at 0.58 V at ss_m40.
     - medium
     - The switch cells are built, with nfet_01v8_lvt for the NMOS kind (doc/switch.rst). The converter is not
       built yet. Its VOUT switches will be NMOS cells sized at ss_m40.
     - The row switch_ron_ohm of signoff/primitives.toml holds a mid-rail LVT switch of 8 x 6 / 0.15 um under
       150 Ohm at every corner (94.4 Ohm at ss_m40, 108.0 Ohm at ss_125). The converter bench is not built yet.
   * - R6
     - A signed 22-bit sinc3 word wraps at full scale, and a masked model wraps with it.
     - medium
     - The sinc3 model (poise_sigma/sizing/sinc3.py) uses unmasked Python integers. The decimator is not
       built yet.
     - tests/test_sinc3.py: all-ones, all-zeros and alternating streams give the literal words 2097152, 0 and
       1048576. The Icarus and d_cosim cases come with the decimator.
   * - R7
     - A bench that applies 1 mV about VCM fails its measure once the extracted comparator has a few mV of
       systematic offset.
     - medium
     - The comparator bench finds the trip point by a 16-step bisection at each corner (alterparam keeps the
       sample), prints it as comparator.offset_mv, and applies 1 mV past it after 100 mV the other way, for
       both signs.
     - tests/test_comparator_bench.py: the extracted comparator with 0.5 fF added to one latch output
       reports both resolve times, and a stand-in of known offset and delays gives its offset and its 3.0 ns
       and 4.0 ns back within 5 %.
   * - R8
     - The numpy loop fed R from geometry and a sheet resistance at ss_m40 and ff_125 shows up to 6 dB of
       false SNDR gap.
     - medium
     - The sizing study takes R, the body capacitance and the MiM at each corner from ngspice
       (poise_sigma/sizing/passives.py), and also sizes with the card's temperature factor, which ngspice
       leaves out.
     - tests/test_study.py: at ss_m40 and ff_125 the loop's R is the R that ngspice measures, to 1 %. The sndr
       bench's model gap is not built yet.
   * - C1
     - The converter's phases come from XSPICE models and d_dac bridges, so the bench leaves out the
       generator's and gate inverters' current. A converter at 67 % on the chip reads 72 % on the bench.
     - medium (stretch row, and no cell makes the phases)
     - Not built yet. The phase and non-overlap generator is a transistor cell inside the converter,
       supplied from VIN, and the bench drives only its clock input (doc/converter.rst).
     - Not built yet (the converter's efficiency bench).
   * - C2
     - Four cells a quarter period apart change phase in pairs, so VOUT is refreshed every 12.5 ns and the
       ripple is 20.8 mV by the plan's own formula, not 10 mV.
     - medium (stretch row)
     - Not built yet. The cells are driven an eighth of a period apart (doc/converter.rst).
     - Not built yet (the converter's ripple bench, held against I x T / (8 C)).

Both cases of the second review held for the plan when worked by hand; neither needed a simulation, because
the converter is not drawn yet.

The plan allowed the comparator's input-length fault to go uncaught if the comparator has margin at ss. With
the input pair's L doubled, signoff catches it at ss_125 alone, where Q falls 10.07 ns after the clock edge
against the 10 ns row, and the comparator stays as designed (doc/comparator.rst, "Planted fault"). The catch is
narrow, so a later change to the comparator or its bench can turn it into a listed miss.
