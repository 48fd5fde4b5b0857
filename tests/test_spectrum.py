"""The spectrum code against tones of set amplitude, and its settling check on a modulated record."""

import math

import numpy as np
import pytest

from poise_sigma.sizing import sinc3, spectrum

FULL_SCALE = 2097152
AMPLITUDE = FULL_SCALE / 4
TOLERANCE_DB = 0.5


def record(count, tones):
    """Mid-scale DC plus sines given as {cycles per record: amplitude}."""
    n = np.arange(count)
    words = np.full(count, FULL_SCALE / 2)
    for cycles, amplitude in tones.items():
        words += amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3 * cycles)
    return words


def close(value, expected):
    return abs(value - expected) <= TOLERANCE_DB


def first_order_bits(count, phase=0.0):
    """Ideal first-order loop driven by a -6 dBFS sine of one cycle per 32 words."""
    density = 0.5 + 0.25 * np.sin(2 * np.pi * np.arange(count) / (32 * 128) + phase)
    bits = np.zeros(count, dtype=int)
    state = 0.0
    for i, x in enumerate(density):
        bits[i] = state >= 0
        state += x - bits[i]
    return bits


# SNDR and THD


def test_hand_calculation():
    # tone A and one noise sine B: SNDR = 20 log10(A / B) = 40 dB for B = A / 100
    figures = spectrum.analyse(record(64, {3: AMPLITUDE, 5: AMPLITUDE / 100}), 3, 10)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["tone_dbfs"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["noise_bins"] == [1, 2, 4, 5, 6, 7, 8, 9, 10]


def test_known_noise():
    # noise of A / 100 and A / 200 at bins 5 and 7: 10 log10(1 / (1e-4 + 0.25e-4)) = 39.03 dB
    words = record(64, {3: AMPLITUDE, 5: AMPLITUDE / 100, 7: AMPLITUDE / 200})
    assert close(spectrum.analyse(words, 3, 10)["sndr_db"], 39.03)


def test_noise_one_db_stronger_is_told_apart():
    stronger = AMPLITUDE / 100 * 10 ** (1 / 20)
    figures = spectrum.analyse(record(64, {3: AMPLITUDE, 5: stronger}), 3, 10)
    assert not close(figures["sndr_db"], 40.0)
    assert close(figures["sndr_db"], 39.0)

    weaker = AMPLITUDE / 100 * 10 ** (-1 / 20)
    figures = spectrum.analyse(record(64, {3: AMPLITUDE, 5: weaker}), 3, 10)
    assert not close(figures["sndr_db"], 40.0)
    assert close(figures["sndr_db"], 41.0)


def test_out_of_band_and_dc_are_not_noise():
    words = record(64, {3: AMPLITUDE, 5: AMPLITUDE / 100, 11: AMPLITUDE, 20: AMPLITUDE}) + 12345
    assert spectrum.analyse(words, 3, 10)["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_second_harmonic():
    words = record(64, {3: AMPLITUDE, 6: AMPLITUDE / 1000})
    figures = spectrum.analyse(words, 3, 10)
    assert close(figures["thd_dbc"], -60.0)
    assert not close(figures["thd_dbc"], -61.0)
    assert close(figures["sndr_db"], 60.0)
    assert figures["harmonic_bins"] == {2: 6, 3: 9, 4: 12}


def test_harmonic_out_of_band_counts_in_thd_only():
    words = record(64, {3: AMPLITUDE, 12: AMPLITUDE / 100, 5: AMPLITUDE / 1000})
    figures = spectrum.analyse(words, 3, 10)
    assert close(figures["thd_dbc"], -40.0)
    assert close(figures["sndr_db"], 60.0)


def test_harmonics_that_fold():
    # tone at bin 7 of 32: the third harmonic (21) folds to 11, the fourth (28) to 4, inside the band
    n = np.arange(32)
    words = FULL_SCALE / 2 + AMPLITUDE * np.sin(2 * np.pi * 7 * n / 32)
    words += AMPLITUDE / 100 * np.sin(2 * np.pi * 21 * n / 32 + 1.0)
    words += AMPLITUDE / 1000 * np.sin(2 * np.pi * 28 * n / 32 + 2.0)
    figures = spectrum.analyse(words, 7, 8)
    assert figures["harmonic_bins"] == {2: 14, 3: 11, 4: 4}
    assert close(figures["thd_dbc"], 10 * math.log10(1e-4 + 1e-6))
    assert close(figures["sndr_db"], 60.0)


def test_harmonic_at_half_the_record():
    # a cosine of amplitude B at N / 2 has a mean square of B^2, not B^2 / 2: -40 + 3.01 dBc
    n = np.arange(32)
    words = FULL_SCALE / 2 + AMPLITUDE * np.sin(2 * np.pi * 8 * n / 32) + AMPLITUDE / 100 * np.cos(np.pi * n)
    figures = spectrum.analyse(words, 8, 10, harmonics=(2,))
    assert figures["harmonic_bins"] == {2: 16}
    assert close(figures["thd_dbc"], -36.99)
    assert not close(figures["thd_dbc"], -40.0)


def test_short_form_sndr_equals_thd():
    words = record(32, {1: AMPLITUDE, 2: AMPLITUDE / 300, 3: AMPLITUDE / 1000})
    figures = spectrum.analyse(words, 1, 4, length=32)
    assert figures["noise_bins"] == [2, 3, 4]
    assert figures["sndr_db"] == pytest.approx(-figures["thd_dbc"])


@pytest.mark.parametrize(
    "words, options, message",
    [
        (record(40, {1: AMPLITUDE}), dict(length=32), "40 words, not 32"),
        (record(32, {1: AMPLITUDE}), dict(length=40), "32 words, not 40"),
        (np.where(np.arange(32) == 5, np.nan, record(32, {1: AMPLITUDE})), {}, "word 5"),
        (np.where(np.arange(32) == 9, np.inf, record(32, {1: AMPLITUDE})), {}, "word 9"),
        (np.where(np.arange(32) == 0, -np.inf, record(32, {1: AMPLITUDE})), {}, "word 0"),
        (record(7, {1: AMPLITUDE}), {}, "at least 8"),
        ([], {}, "at least 8"),
        (["1"] * 16 + ["x"] * 16, {}, "not a list of numbers"),
        (np.ones((2, 32)), {}, "one-dimensional"),
        (record(32, {}), {}, "no tone"),
        (record(32, {1: AMPLITUDE}), dict(full_scale=0), "full_scale"),
    ],
)
def test_bad_records_raise(words, options, message):
    with pytest.raises(ValueError, match=message):
        spectrum.analyse(words, 1, 4, **options)


@pytest.mark.parametrize(
    "tone_bin, band_bins, harmonics, message",
    [
        (0, 4, (2, 3, 4), "tone_bin"),
        (5, 4, (2, 3, 4), "tone_bin"),
        (-1, 4, (2, 3, 4), "tone_bin"),
        (1.5, 4, (2, 3, 4), "tone_bin"),
        (1.0, 4, (2, 3, 4), "tone_bin"),
        (True, 4, (2, 3, 4), "tone_bin"),
        (1, 16, (2, 3, 4), "band_bins"),
        (1, 17, (2, 3, 4), "band_bins"),
        (1, 0, (2, 3, 4), "band_bins"),
        (8, 10, (4,), "harmonic 4 of bin 8 lands on DC"),
        (8, 10, (3,), "harmonic 3 of bin 8 lands on the tone"),
        (8, 10, (2, 3, 4), "lands on the tone"),
        (1, 4, (1,), "harmonic"),
    ],
)
def test_bad_bins_raise(tone_bin, band_bins, harmonics, message):
    words = record(32, {1: AMPLITUDE, 8: AMPLITUDE})
    with pytest.raises(ValueError, match=message):
        spectrum.analyse(words, tone_bin, band_bins, harmonics)


def test_edges_of_the_band_pass():
    words = record(32, {15: AMPLITUDE, 1: AMPLITUDE / 100})
    assert close(spectrum.analyse(words, 15, 15, harmonics=())["sndr_db"], 40.0)
    assert np.isfinite(spectrum.analyse(record(8, {1: AMPLITUDE, 2: 1.0}), 1, 3)["sndr_db"])


# settling


def steady(count=40):
    n = np.arange(count)
    return FULL_SCALE / 2 + AMPLITUDE * np.sin(2 * np.pi * n / 32) + AMPLITUDE / 300 * np.sin(4 * np.pi * n / 32)


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_at_one_percent(sign):
    inside = steady()
    inside[3] += sign * 0.0099 * FULL_SCALE
    outside = steady()
    outside[3] += sign * 0.0101 * FULL_SCALE
    assert spectrum.settle_words(inside, 1 / 32) == 0
    assert spectrum.settle_words(outside, 1 / 32) == 4
    assert spectrum.settle_words(outside, 1 / 32, threshold=0.0102) == 0


def test_last_word_out_decides_in_either_order():
    for early, late in ((0.05, 0.0101), (0.0101, 0.05)):
        words = steady()
        words[2] += early * FULL_SCALE
        words[6] -= late * FULL_SCALE
        assert spectrum.settle_words(words, 1 / 32) == 7
    words = steady()
    words[2] += 0.05 * FULL_SCALE
    words[6] -= 0.0099 * FULL_SCALE
    assert spectrum.settle_words(words, 1 / 32) == 3


def test_settle_words_rejects_bad_input():
    with pytest.raises(ValueError, match="word 4"):
        spectrum.settle_words(np.where(np.arange(40) == 4, np.nan, steady()), 1 / 32)
    with pytest.raises(ValueError, match="less than one period"):
        spectrum.settle_words(steady(31), 1 / 32)
    with pytest.raises(ValueError, match="cycles_per_word"):
        spectrum.settle_words(steady(), 0)
    with pytest.raises(ValueError, match="cycles_per_word"):
        spectrum.settle_words(steady(), 0.5)
    with pytest.raises(ValueError, match="threshold"):
        spectrum.settle_words(steady(), 1 / 32, threshold=-0.01)


@pytest.fixture(scope="module")
def modulated():
    return sinc3.words(first_order_bits(40 * 128))


def test_fill_words_fail(modulated):
    with pytest.raises(ValueError, match="record not settled: word"):
        spectrum.settled(modulated[:32], 0, tone_bin=1, band_bins=4, length=32)
    kept = spectrum.analyse(modulated[:32], 1, 4, length=32)["sndr_db"]
    dropped = spectrum.settled(modulated, 8, tone_bin=1, band_bins=4, length=32)["sndr_db"]
    assert kept < 20 < 60 < dropped


def test_dropped_warm_up_passes(modulated):
    figures = spectrum.settled(modulated, 8, tone_bin=1, band_bins=4, length=32)
    assert 2 <= figures["settle_words"] <= 8
    assert figures["settle_words"] == spectrum.settle_words(modulated, 1 / 32)
    assert figures["noise_bins"] == [2, 3, 4]
    assert close(figures["tone_dbfs"], -6.02)
    assert figures["sndr_db"] > 60


@pytest.mark.parametrize("phase", [0.0, 1.6, 3.0, 4.7])
def test_every_start_phase_settles(phase):
    # at 3.0 rad a fit to the second half alone (words 20 to 39) read word 13 at 1.02 % of full scale
    words = sinc3.words(first_order_bits(40 * 128, phase))
    assert spectrum.settled(words, 8, tone_bin=1, band_bins=4, length=32)["settle_words"] == 2


def test_late_settling(modulated):
    late = np.array(modulated, dtype=float)
    late[:5] += 0.05 * FULL_SCALE
    assert spectrum.settle_words(late, 1 / 32) == 5

    with pytest.raises(ValueError, match=r"record not settled: word \d+ lies [-+]\d+ \([-+][\d.]+ % of full scale\)"):
        spectrum.settled(late[:36], 4, tone_bin=1, band_bins=4, length=32)
    assert spectrum.settled(late[:37], 5, tone_bin=1, band_bins=4, length=32)["settle_words"] == 5


def test_settled_checks_its_options(modulated):
    with pytest.raises(ValueError, match="40 words, not 32 after the 4 dropped"):
        spectrum.settled(modulated, 4, tone_bin=1, band_bins=4, length=32)
    with pytest.raises(ValueError, match="drop"):
        spectrum.settled(modulated, -1, tone_bin=1, band_bins=4)
    with pytest.raises(ValueError, match="drop"):
        spectrum.settled(modulated, 33, tone_bin=1, band_bins=4)
    with pytest.raises(ValueError, match="tone_bin"):
        spectrum.settled(modulated, 8, tone_bin=0, band_bins=4)
    with pytest.raises(ValueError, match="tone_bin"):
        spectrum.settled(modulated, 8, tone_bin=5, band_bins=4)
