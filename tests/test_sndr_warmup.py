"""Why the sndr bench drops its warm-up words: the extracted modulator's words at ss_m40 from power-on.

tests/cases/sndr_words_ss_m40.txt holds the 40 words of ``signoff sim signoff/modulator.toml sndr --corner
ss_m40``, where the loop settles slowest (Y charges through R2 alone, finding R2 of the design review)."""

from pathlib import Path

import pytest

from poise_sigma.sizing import spectrum

import standins

CASE = Path(__file__).parent / "cases" / "sndr_words_ss_m40.txt"

sndr_post = standins.script("sndr_post")


@pytest.fixture(scope="module")
def words():
    found = [int(line) for line in CASE.read_text().split("\n") if line.strip() and not line.startswith("#")]
    assert len(found) == 40
    return found


def test_settled_words_meet_the_rows(words):
    found = sndr_post.figures(words, sndr_post.form("short"))
    assert found["sndr_db"] == pytest.approx(65.05, abs=0.01)
    assert found["settle_words"] == 5
    assert found["tone_dbfs"] == pytest.approx(-6.01, abs=0.01)


def test_warm_up_kept_reads_far_below(words):
    """The first 32 words, fill and start-up kept, read 5.1 dB against 65.0 dB: below the 40 dB row."""
    settled = spectrum.analyse(words[8:], 1, 4)["sndr_db"]
    kept = spectrum.analyse(words[:32], 1, 4)["sndr_db"]
    assert kept < 40 < settled
    assert settled - kept > 50


@pytest.mark.parametrize("drop", [0, 2, pytest.param(4, marks=pytest.mark.xfail(strict=True, reason=(
    "a listed miss: word 4 lies 1.37 % of full scale off the fit of all 40 words but 0.97 % off the fit of the "
    "first 36, under the 1 % that judges settling, so settled() takes words 4 to 35 and reads 44.1 dB against "
    "65.0 dB; the threshold is loose against a 65 dB record")))])
def test_fft_script_refuses_the_warm_up(words, drop):
    """The spectrum code's settled() refuses a record that keeps unsettled words: the case that must fail."""
    with pytest.raises(ValueError, match="record not settled"):
        spectrum.settled(words[:drop + 32], drop, 1, 4, length=32)
