"""The sndr post script's spectrum figures and its gaps to the numpy loop, on records of set content."""

import math

import numpy as np
import pytest

from poise_sigma.sizing import sinc3

import standins

sndr_post = standins.script("sndr_post")

FULL_SCALE = sinc3.FULL_SCALE
SHORT = sndr_post.Form(8, 32, 1)


def words(count, tones, start=0):
    """Mid-scale plus sines {bin of the last `count - start` words: amplitude in full-scale units}."""
    n = np.arange(count) - start
    record = np.full(count, 0.5)
    for cycles, amplitude in tones.items():
        record += amplitude * np.sin(2 * np.pi * cycles * n / (count - start) + 0.7)
    return list(record * FULL_SCALE)


def run(sndr_db, noise):
    return {"sndr_db": sndr_db, "thd_dbc": -sndr_db, "noise_above_band": noise}


# noise above the band

def test_noise_above_band_by_hand():
    """A sine of amplitude A in a bin holds A^2 / 2; bins 4 and 17 lie outside 5 to 16."""
    record = words(32, {1: 0.25, 4: 0.1, 6: 0.01, 9: 0.002})
    expected = 0.01 ** 2 / 2 + 0.002 ** 2 / 2
    assert sndr_post.noise_above_band(record, SHORT.noise_bins) == pytest.approx(expected, rel=1e-9)


def test_noise_above_band_at_half_the_record():
    """Bin 16 of 32 words is the last bin, a cosine of amplitude A holds A^2 there, not A^2 / 2."""
    record = np.full(32, 0.5 * FULL_SCALE) + 0.001 * FULL_SCALE * np.cos(np.pi * np.arange(32))
    assert sndr_post.noise_above_band(record, SHORT.noise_bins) == pytest.approx(0.001 ** 2, rel=1e-9)


def test_noise_bins_of_both_forms():
    """Above the band to half the word rate: 24.4 to 78.1 kHz in both forms."""
    assert SHORT.noise_bins == (5, 16)
    assert sndr_post.form("long").noise_bins == (33, 128)


def test_long_form_noise_leaves_the_tone_out():
    """The long form's tone at bin 7 lies in its band, so its noise above the band is the out-of-band sine's."""
    record = words(256, {7: 0.25, 40: 0.001})
    found = sndr_post.noise_above_band(record, sndr_post.form("long").noise_bins)
    assert found == pytest.approx(0.001 ** 2 / 2, rel=1e-9)


def test_noise_above_band_needs_bin_16():
    with pytest.raises(sndr_post.PostError, match="no bin 16"):
        sndr_post.noise_above_band(words(24, {1: 0.25}), (5, 16))


# figures of a record

def test_figures_of_a_known_record():
    """40 words: a -6 dBFS tone at bin 1 of the last 32, a second harmonic 60 dB down and noise at bin 7."""
    record = words(40, {1: 0.25, 2: 0.25e-3, 7: 0.25e-3}, start=8)
    found = sndr_post.figures(record, SHORT)
    assert found["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert found["thd_dbc"] == pytest.approx(-60.0, abs=1e-6)
    # bin 7 lies above the band: SNDR is the harmonic's alone
    assert found["sndr_db"] == pytest.approx(60.0, abs=1e-6)
    assert found["noise_above_band"] == pytest.approx(0.25e-3 ** 2 / 2, rel=1e-9)
    assert found["settle_words"] == 0


def test_figures_count_the_warm_up_that_has_not_settled():
    """Words 0 to 5 held at zero, the start of a loop from power-on: settle_words is 6."""
    record = words(40, {1: 0.25}, start=8)
    record[:6] = [0.0] * 6
    assert sndr_post.figures(record, SHORT)["settle_words"] == 6


def test_figures_of_a_wrong_length_fail():
    with pytest.raises(sndr_post.PostError, match="not 40"):
        sndr_post.figures(words(39, {1: 0.25}), SHORT)


def test_figures_of_a_record_without_a_tone_fail():
    with pytest.raises(sndr_post.PostError, match="no tone"):
        sndr_post.figures([FULL_SCALE / 2] * 40, SHORT)


# gaps to the numpy loop

@pytest.mark.parametrize("order", [1, -1])
def test_model_gap_below_the_least(order):
    runs = [run(66.0, 1e-9), run(62.0, 1e-9), run(70.0, 1e-9)][::order]
    assert sndr_post.gaps(run(59.5, 1e-9), runs)["model_gap_db"] == pytest.approx(2.5)
    assert sndr_post.gaps(run(59.5, 1e-9), runs)["model_sndr_least_db"] == 62.0
    assert sndr_post.gaps(run(59.5, 1e-9), runs)["model_sndr_most_db"] == 70.0


@pytest.mark.parametrize("sndr_db", [62.0, 65.0, 75.0])
def test_model_gap_zero_inside_and_above(sndr_db):
    runs = [run(66.0, 1e-9), run(62.0, 1e-9), run(70.0, 1e-9)]
    assert sndr_post.gaps(run(sndr_db, 1e-9), runs)["model_gap_db"] == 0.0


def test_model_gap_just_past_the_row():
    """The row's limit is 5 dB: 5.01 dB under the least run fails it, 4.99 dB passes."""
    runs = [run(62.0, 1e-9), run(64.0, 1e-9)]
    assert sndr_post.gaps(run(56.99, 1e-9), runs)["model_gap_db"] > 5
    assert sndr_post.gaps(run(57.01, 1e-9), runs)["model_gap_db"] < 5


@pytest.mark.parametrize("order", [1, -1])
def test_noise_gap_against_the_median(order):
    """Median of 1, 2 and 8 is 2: twice its noise reads +3.01 dB, half of it -3.01 dB."""
    runs = [run(66.0, 1e-9), run(66.0, 2e-9), run(66.0, 8e-9)][::order]
    assert sndr_post.gaps(run(66.0, 4e-9), runs)["noise_gap_db"] == pytest.approx(10 * math.log10(2))
    assert sndr_post.gaps(run(66.0, 1e-9), runs)["noise_gap_db"] == pytest.approx(-10 * math.log10(2))


def test_noise_gap_just_past_the_row():
    """The row's limit is 4.5 dB over the median."""
    runs = [run(66.0, 1e-9)] * 3
    assert sndr_post.gaps(run(66.0, 1e-9 * 10 ** 0.451), runs)["noise_gap_db"] > 4.5
    assert sndr_post.gaps(run(66.0, 1e-9 * 10 ** 0.449), runs)["noise_gap_db"] < 4.5


@pytest.mark.parametrize("bench, runs", [
    (run(66.0, 1e-9), []),
    (run(66.0, 0.0), [run(66.0, 1e-9)]),
    (run(66.0, 1e-9), [run(66.0, 0.0)]),
])
def test_gaps_refuse(bench, runs):
    with pytest.raises(sndr_post.PostError):
        sndr_post.gaps(bench, runs)
