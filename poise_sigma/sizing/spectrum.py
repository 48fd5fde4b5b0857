"""Coherent, unwindowed spectrum of the decimated words: SNDR, THD and settling."""

import math
import numbers

import numpy as np

from .sinc3 import FULL_SCALE

LEAST_WORDS = 8


def check_integer(name, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r} is not a whole number")
    if value < low or (high is not None and value > high):
        upper = "" if high is None else f" to {high}"
        raise ValueError(f"{name} = {value} lies outside {low}{upper}")
    return int(value)


def check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a finite number above zero")
    return float(value)


def check_words(words, length=None):
    try:
        record = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the record is not a list of numbers: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"the record must be one-dimensional, not of shape {record.shape}")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise ValueError(f"word {bad[0]} of the record is {record[bad[0]]}")
    if length is not None and len(record) != length:
        raise ValueError(f"the record holds {len(record)} words, not {length}")
    if len(record) < LEAST_WORDS:
        raise ValueError(f"the record holds {len(record)} words; the spectrum needs at least {LEAST_WORDS}")
    return record


def fold(frequency, count):
    """The bin of the spectrum of count words where a tone of `frequency` cycles per record lands."""
    folded = frequency % count
    return count - folded if folded > count / 2 else folded


def analyse(words, tone_bin, band_bins, harmonics=(2, 3, 4), full_scale=FULL_SCALE, length=None):
    record = check_words(words, length)
    count = len(record)
    full_scale = check_positive("full_scale", full_scale)
    band_bins = check_integer("band_bins", band_bins, 1)
    if band_bins >= count / 2:
        raise ValueError(f"band_bins = {band_bins} must lie below half the record, {count / 2:g} bins")
    tone_bin = check_integer("tone_bin", tone_bin, 1, band_bins)

    # harmonic bins
    harmonic_bins = {}
    for order in harmonics:
        order = check_integer("harmonic", order, 2)
        place = fold(order * tone_bin, count)
        if place == 0:
            raise ValueError(f"harmonic {order} of bin {tone_bin} lands on DC in a record of {count} words")
        if place == tone_bin:
            raise ValueError(f"harmonic {order} of bin {tone_bin} lands on the tone in a record of {count} words")
        harmonic_bins[order] = place

    # mean-square power of each bin
    spectrum = np.fft.rfft(record)
    power = 2 * np.abs(spectrum) ** 2 / count**2
    if count % 2 == 0:
        power[-1] /= 2

    tone_power = float(power[tone_bin])
    if tone_power == 0:
        raise ValueError(f"the record holds no tone at bin {tone_bin}")
    noise_bins = [k for k in range(1, band_bins + 1) if k != tone_bin]
    noise_power = float(sum(power[k] for k in noise_bins))
    harmonic_power = float(sum(power[k] for k in set(harmonic_bins.values())))

    full_scale_power = (full_scale / 2) ** 2 / 2
    return {
        "sndr_db": 10 * math.log10(tone_power / noise_power) if noise_power > 0 else math.inf,
        "thd_dbc": 10 * math.log10(harmonic_power / tone_power) if harmonic_power > 0 else -math.inf,
        "tone_dbfs": 10 * math.log10(tone_power / full_scale_power),
        "noise_bins": noise_bins,
        "harmonic_bins": harmonic_bins,
        "tone_power": tone_power,
        "noise_power": noise_power,
        "harmonic_power": harmonic_power,
        "words": count,
    }


def residuals(words, cycles_per_word, harmonics=(2, 3, 4)):
    """Each word less a least-squares fit of DC, the tone and its harmonics to the record's later words."""
    record = check_words(words)
    cycles_per_word = check_positive("cycles_per_word", cycles_per_word)
    if cycles_per_word >= 0.5:
        raise ValueError(f"cycles_per_word = {cycles_per_word:g} must lie below 0.5")
    orders = [1] + [check_integer("harmonic", order, 2) for order in harmonics]

    index = np.arange(len(record))
    columns = [np.ones(len(record))]
    for order in orders:
        phase = 2 * np.pi * order * cycles_per_word * index
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)

    # The fit spans at least one whole period of the tone. Over a shorter stretch the harmonics' terms are
    # nearly collinear, and the fit carried back to the early words magnifies the word-to-word noise of a
    # settled record up to 37 times (20 of 40 words at 1/32 cycle per word), past 1 % of full scale.
    period = math.ceil(round(1 / cycles_per_word, 9))
    if period > len(record):
        raise ValueError(f"the record of {len(record)} words holds less than one period of the tone, {period} words")
    start = len(record) - max(len(record) - len(record) // 2, period)
    if len(record) - start < basis.shape[1]:
        raise ValueError(
            f"the fit spans {len(record) - start} words, too few for {basis.shape[1]} terms of DC, tone and harmonics"
        )
    coefficients = np.linalg.lstsq(basis[start:], record[start:], rcond=None)[0]
    return record - basis @ coefficients


def first_settled(deviation, limit):
    outside = np.flatnonzero(~(np.abs(deviation) < limit))
    return int(outside[-1]) + 1 if outside.size else 0


def settle_words(words, cycles_per_word, full_scale=FULL_SCALE, harmonics=(2, 3, 4), threshold=0.01):
    full_scale = check_positive("full_scale", full_scale)
    threshold = check_positive("threshold", threshold)
    deviation = residuals(words, cycles_per_word, harmonics)
    return first_settled(deviation, threshold * full_scale)


def settled(words, drop, tone_bin, band_bins, harmonics=(2, 3, 4), full_scale=FULL_SCALE, length=None, threshold=0.01):
    record = check_words(words)
    drop = check_integer("drop", drop, 0, len(record) - LEAST_WORDS)
    band_bins = check_integer("band_bins", band_bins, 1)
    tone_bin = check_integer("tone_bin", tone_bin, 1, band_bins)
    full_scale = check_positive("full_scale", full_scale)
    threshold = check_positive("threshold", threshold)
    if length is not None and len(record) - drop != length:
        raise ValueError(f"the record holds {len(record)} words, not {length} after the {drop} dropped")

    deviation = residuals(record, tone_bin / (len(record) - drop), harmonics)
    settle = first_settled(deviation, threshold * full_scale)
    if settle > drop:
        last = settle - 1
        raise ValueError(
            f"record not settled: word {last} lies {deviation[last]:+.0f} "
            f"({100 * deviation[last] / full_scale:+.2f} % of full scale) from the fit, "
            f"so {settle} words must be dropped, not {drop}"
        )

    figures = analyse(record[drop:], tone_bin, band_bins, harmonics, full_scale, length)
    figures["settle_words"] = settle
    return figures
