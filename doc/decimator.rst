Decimator
=========

The decimator is a sinc3 (third-order CIC) filter in Verilog (rtl/sinc3.v) that turns the modulator's bitstream
into one unsigned 22-bit word for every 128 bits, 156.25 kS/s at the 20 MHz clock. A stream of zeros gives 0
and a stream of ones gives 128^3 = 2^21, the top of the scale, which an unsigned 22-bit word holds and a signed
one would wrap to -2^21. Three integrators run at the bit rate and three combs at the word rate, all in 22-bit
arithmetic modulo 2^22. The wrap of the integrators cancels in the combs, because every word lies inside the
22-bit range.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - the modulator's 20 MHz clock; DIN is sampled on its rising edge
   * - RESET
     - input
     - synchronous, active high; clears every register
   * - DIN
     - input
     - the bitstream (the modulator's DOUT)
   * - WORD[21:0]
     - output
     - the newest word, unsigned, 0 to 2^21
   * - STROBE
     - output
     - high for the period after each new word

DOUT changes just after the falling edge of CLK, when the retiming flip-flop takes the decision, so the
decimator samples it on the rising edge half a period later, and no delay in the bench can move a bit into the
wrong sample. The bit of each rising edge enters the integrators on that edge. The first bit after RESET is
released starts word 0, and the edge that takes the 128th bit of a word also loads WORD and raises STROBE.
Words 0 and 1 are the fill words of the filter, which span fewer bits than the 382 of one sinc3 word.

Note that one unknown bit on DIN outside reset makes every later word unknown in a four-state simulator, because
Verilog's sum of any unknown bit is unknown. Only RESET clears it. The modulator's bench therefore holds the
decimator in reset until DOUT has been driven by a decision (see "In the sndr bench").

The model
---------

The sizing study's sinc3 model (poise_sigma/sizing/sinc3.py, ``words()``) is the reference. It runs the same
integrators and combs on unmasked Python integers, so it cannot wrap the way the RTL would, and the RTL must give
its words bit for bit.

Stand-alone tests
-----------------

tests/test_sinc3_rtl.py runs the RTL in Icarus Verilog with a plain testbench (tests/cases/sinc3_bench.v) that
reads one line of RESET and DIN for each period, with x allowed on DIN, and writes the period and the word in
binary at each strobe. The RTL must compile without a warning under ``-Wall``.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - random streams, seeds 7 and 2026, densities 0.1, 0.5 and 0.9, 24 words each
     - the model's words, and each strobe in the period of the word's last bit
   * - all ones
     - 357760, 1755776, then 2097152 (2^21) for every word
   * - all zeros
     - 0 for every word
   * - alternating, from a one
     - 180960, 879904, then 1048576 (2^20)
   * - alternating, from a zero
     - 176800, 875872, then 1048576 (2^20)
   * - RESET for four periods, 37 bits into word 5, and on the period of its last bit
     - the model's words of the bits before, no strobe in reset, and the model's words of the bits after
   * - x on DIN while RESET is held, then clean bits
     - no x in any word, and the model's words of the bits after the reset
   * - one x bit outside reset, then a reset
     - every word from that bit on holds x, and the words after the reset are clean
   * - a missing plusarg or stimulus file, a short or garbled stimulus, a garbled output line
     - the run or the parser fails

The literal words are written into the test and are checked against the model in a test of their own. The
alternating words follow from the filter's taps. Ones on the odd taps outweigh those on the even ones by 4,160 over
taps 0 to 127 and by 4,032 over taps 0 to 255, so a stream from a one gives half the all-ones words plus half of
that (180,960 and 879,904), and a stream from a zero half the all-ones words less half of it. Beyond the fill
words the filter has a zero at half the bit rate, so both give 2^20.

Copies of the RTL with a comb subtracting the wrong delayed value, 21-bit arithmetic, a 21-bit output port, the
strobe one period late and a comb delay that reset does not clear each failed some of these tests. These probes
were run once on copies outside the tree, and they are not part of the test suite.

In d_cosim
----------

``make`` builds build/cosim/sinc3.so from the RTL with ngspice's vlnggen script, which runs Verilator and the C++
compiler. The script exits with code 0 when either of them fails, so the Makefile checks that the library was
written.

Verilator's build orders the outputs by width, so d_cosim sees STROBE first and then WORD from bit 21 down to bit
0, whatever the order of the module's ports. The sndr deck's instance follows that order. A deck with the order
wrong gives the model's words with their bits scrambled, and tests/test_decimator_cosim.py runs the deck's own
instance on fixed streams of DOUT (all ones, all zeros and alternating) and checks the literal words above.
Verilator simulates two states, and d_cosim keeps an input's last value while its bridge reports an unknown
state. The bench's bridges switch at VDD/2 with no band between their two thresholds, so they never report one.

In the sndr bench
-----------------

benches/sndr.sp runs the extracted modulator from power-on (X, Y and VCM at 0 V) with the specification's
-6 dBFS sine at fs/(128 x 32), 4,882.8125 Hz. An adc_bridge takes CLK, RESET and DOUT at VDD/2 into the
d_cosim instance of the decimator. CLK rises 35 ns into each period. RESET falls at 60 ns, after the first rising
edge, which comes before any decision has reached DOUT, so the decimator's first bit is DOUT at the rising edge
at 85 ns. The run ends 10 ns after the last of 5,120 rising edges after the reset, which is 40 words (the values
file's 8 warm-up words and 32 words) and 5,121 clock periods in all.

The deck writes CLK, DOUT, RESET and VDD (sndr_record.txt) and the words and STROBE as a VCD by eprvcd
(sndr_words.vcd). The post script, benches/sndr_post.py, reads DOUT at each rising edge of CLK after RESET falls,
runs the model on those bits, and compares its words with the decimator's. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - sndr.decimated_words
     - words that the decimator gave, which must be 40
   * - sndr.word_mismatches
     - words that differ from the model's
   * - sndr.first_mismatch_word
     - the index of the first differing word, printed only when one differs

and then the spectrum's figures and the gaps to the numpy loop (the modulator's notes, "SNDR and THD").

Our own row word_mismatches in signoff/modulator.toml holds the mismatches at zero at every corner. The script
fails, and the run with it, when a record or the VCD is missing, cut short or garbled, when a word holds a bit
that is not 0 or 1, when RESET does not fall exactly once or falls within 5 ns of a rising edge of CLK, when
the counts of bits or words are not those of 40 words, and when a word does not come within the period after
the rising edge of its last bit.

With an XSPICE device in the deck, ngspice lowers trtol to the option xtrtol, whose default is 1, the value that
every loop bench sets anyway. The deck leaves xtrtol alone. With ``.option xtrtol=7`` the retimed loop of the
plan's review gave 32.8 dB against 67.7 dB, because the comparator took wrong decisions (finding S8 of the plan's
review).

tests/test_sndr_post.py runs the deck around the ideal stand-in loop of the gain bench's tests (2.5 s for the
whole record) and changes its files. One word changed by one LSB gives exactly one mismatch at that word, the
bitstream moved one period early or late gives at least 30 of 40 words wrong, a strobe one period late fails,
and a missing, cut or garbled record or VCD fails with its reason.

Results
-------

``signoff run signoff/modulator.toml`` on the tree of commit 5153174 ran the sndr bench at the nine corners,
eight side by side on an eight-core machine. Every run gave 40 words, all equal to the model's words of the
recorded bitstream.

.. list-table::
   :header-rows: 1

   * - Corner
     - word_mismatches
     - ngspice's elapsed time
   * - tt_m40, tt_27, tt_125
     - 0, 0, 0
     - 422, 419, 385 s
   * - ss_m40, ss_27, ss_125
     - 0, 0, 0
     - 442, 409, 394 s
   * - ff_m40, ff_27, ff_125
     - 0, 0, 0
     - 420, 403, 426 s

The 5,121 periods of a run cost 75 to 86 ms each, no more than the gain bench's 81 to 103 ms in the run of the
modulator's notes ("CI table"), so d_cosim and its bridges add little to a period of the extracted loop. The
whole run took 26 min 27 s (spec group 968 s, faults group 619 s) and ended SIGNOFF OPEN, with only the sndr_db
and thd_dbc rows failing, both on signoff/pending.

As a first look, before the post script computed SNDR and THD, the words of these runs were put through the
sizing study's coherent FFT by hand (``spectrum.settled`` with the values file's 8 warm-up words and 32 words).
They read 62.4 to 67.2 dB of SNDR over the nine corners, the tone -6.00 to -6.03 dBFS, and the words settled
within 3 to 5 words, which agrees with the sine records of the modulator's notes ("Settings of the loop
benches"). The post script now prints those figures itself, with the numpy loop's spread beside them (the
modulator's notes, "SNDR and THD").

Scale and sense against the gain bench
--------------------------------------

tests/test_sndr_dc.py runs the sndr deck with VIN held at 25 % of VDD in place of the sine, for the 8 warm-up
words and 4 more, beside the gain bench, both on the extracted modulator at tt_27. The mean of the 4 settled
words times VDD/2^21 must agree with the gain bench's filtered level at the same input within 0.1 % of VDD. A
word of half or twice the scale, or of the wrong sense (75 % for 25 %), would miss by 12 % of VDD or more. In
the run of this test on the tree of commit 5153174 the words read 0.259188 of VDD and the gain bench 0.258920, 0.027 % of
VDD apart, and the decimated words equal the model's. From power-on the words were 175656, 247728, 2600,
94480 and 457710 before they settled near 543,600 (0.2592 of 2^21) from word 5 on, so the loop and the filter
take five words to settle from 0 V.
