"""The decimator's Verilator library in d_cosim, inside the sndr deck, on fixed streams of DOUT."""

from pathlib import Path

import pytest

from poise_sigma import ngspice

import standins
from test_sinc3_rtl import ALL_ONES, ALL_ZEROS, ALTERNATING_FROM_ONE

ROOT = Path(__file__).resolve().parent.parent
STREAM = ROOT / "tests" / "cases" / "fixed_stream.spice"
WORDS = 40

sndr_post = standins.script("sndr_post")

# DOUT moves 2 ns after each falling edge of CLK (60 ns into each period), so the decimator's first bit, at the
# rising edge at 85 ns, is high in the alternating stream.
STREAMS = {
    "ones": ("DC 1.8", ALL_ONES[:2] + [ALL_ONES[2]] * (WORDS - 2)),
    "zeros": ("DC 0", ALL_ZEROS[:1] * WORDS),
    "alternating": ("PULSE(0 1.8 62n 100p 100p 49.9n 100n)",
                    ALTERNATING_FROM_ONE[:2] + [ALTERNATING_FROM_ONE[2]] * (WORDS - 2)),
}


def simulate(folder, source):
    netlist = standins.filled(STREAM, folder, {"STREAM": source})
    run = Path(folder) / "run"
    ngspice.simulate(ngspice.prepare(ROOT / "benches" / "sndr.sp", netlist, models=False), run)
    return run


@pytest.mark.parametrize("name", sorted(STREAMS))
def test_fixed_stream_words(tmp_path, name):
    source, expected = STREAMS[name]
    run = simulate(tmp_path, source)

    words = sndr_post.read_words(run / sndr_post.WORDS)[1]
    assert words == expected
    assert sndr_post.checked_words(run, WORDS)[2] == ["decimated_words = 40", "word_mismatches = 0"]


def test_full_scale_literal():
    """2^21, which a signed 22-bit word would wrap to -2^21."""
    assert STREAMS["ones"][1][-1] == 2097152
    assert STREAMS["alternating"][1][-1] == 1048576
