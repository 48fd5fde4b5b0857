"""The decimated words' scale and sense: the sndr deck with a DC input at 25 % of VDD against the gain bench."""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import dc, sinc3

import standins

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "modulator.spice"
CORNER = "tt_27"
FRACTION = dc.GAIN_INPUTS[0]
# words after the warm-up that the mean takes
SETTLED_WORDS = 4
TOLERANCE = 1e-3

settings_check = standins.script("settings_check")
dc_post = standins.script("dc_post")
sndr_post = standins.script("sndr_post")


def warmup_words():
    table = tomllib.loads((ROOT / "poise_sigma" / "sizing" / "values.toml").read_text())
    return table["sndr_bench"]["warmup_words"]


def dc_deck(folder, words):
    """The sndr deck with VIN at the gain bench's first input in place of the sine, for a record of the words."""
    text = (ROOT / "benches" / "sndr.sp").read_text()
    text, sources = re.subn(r"(?m)^VIN vin 0 SIN\(.*\)$", f"VIN vin 0 {{{FRACTION}*vdd}}", text)
    # The first bit is at the rising edge at 85 ns, and the record ends 10 ns after the last.
    stop_us = (85e-9 + (words * sinc3.RATIO - 1) * 50e-9 + 10e-9) * 1e6
    text, stops = re.subn(r"(?m)^set stop = .*$", f"set stop = {stop_us:.3f}u", text)
    assert sources == 1 and stops == 1, "the sndr deck no longer has one sine source and one stop time"
    path = Path(folder) / "sndr_dc.sp"
    path.write_text(text)
    return settings_check.deck(path, NETLIST, CORNER, "bench")


def run_words(folder, words):
    run = Path(folder) / "sndr"
    ngspice.simulate(dc_deck(folder, words), run, timeout=1800)
    edges, bits = sndr_post.read_bits(run / sndr_post.RECORD)
    decimated = sndr_post.read_words(run / sndr_post.WORDS)[1]
    return bits, decimated


def run_gain(folder):
    run = Path(folder) / "gain"
    ngspice.simulate(settings_check.deck(ROOT / "benches" / "gain.sp", NETLIST, CORNER, "bench"), run, timeout=1800)
    return ngspice.figures("\n".join(dc_post.measure("gain", run)))


@pytest.mark.long_run
def test_dc_words_against_gain_bench(tmp_path):
    """Mean of the settled words times VDD / 2^21 against the gain bench's filtered level at the same input,
    within 0.1 % of VDD. A word of half or twice the scale, or of the wrong sense (75 % for 25 %), misses by
    12 % of VDD or more. The two runs go side by side."""
    words = warmup_words() + SETTLED_WORDS
    with ThreadPoolExecutor(max_workers=2) as pool:
        decimator = pool.submit(run_words, tmp_path, words)
        gain = pool.submit(run_gain, tmp_path)
        bits, decimated = decimator.result()
        figures = gain.result()

    assert len(decimated) == words
    assert decimated == sinc3.words(bits)
    settled = decimated[warmup_words():]
    level = sum(settled) / len(settled) / sinc3.FULL_SCALE
    assert abs(level - figures["density_1"][0]) < TOLERANCE, (level, figures["density_1"][0])
