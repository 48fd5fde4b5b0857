"""The sinc3 model against a direct convolution and against words worked out by hand."""

import math
import random

import numpy as np
import pytest

from poise_sigma.sizing import sinc3


def direct(bits, ratio):
    taps = sinc3.kernel(ratio)
    return [
        sum(tap * bits[ratio * k + ratio - 1 - j] for j, tap in enumerate(taps) if ratio * k + ratio - 1 - j >= 0)
        for k in range(len(bits) // ratio)
    ]


def test_constants():
    assert sinc3.RATIO == 128
    assert sinc3.FULL_SCALE == sinc3.RATIO**3 == 2097152
    assert sinc3.FULL_SCALE < 2**sinc3.WORD_BITS
    assert sinc3.FILL_WORDS == 2


def test_kernel():
    assert sinc3.kernel(2) == [1, 3, 3, 1]
    assert sinc3.kernel(3) == [1, 3, 6, 7, 6, 3, 1]

    taps = sinc3.kernel()
    assert len(taps) == 382
    assert sum(taps) == 2097152
    assert taps == taps[::-1]
    assert taps[:4] == [1, 3, 6, 10]
    # the middle taps count a + b + c = 190 with 0 <= a, b, c < 128: C(192, 2) - 3 C(64, 2)
    assert max(taps) == taps[190] == taps[191] == 12288
    assert all(type(tap) is int for tap in taps)


def test_words_against_convolution():
    generator = random.Random(20261223)
    bits = [generator.randint(0, 1) for _ in range(40 * 128)]
    assert sinc3.words(bits) == direct(bits, 128)
    assert sinc3.words(bits, 4) == direct(bits, 4)
    assert sinc3.words(np.array(bits, dtype=np.int8)) == direct(bits, 128)


def test_constant_and_alternating_streams():
    assert sinc3.words([1] * 640)[2:] == [2097152, 2097152, 2097152]
    assert sinc3.words([0] * 640) == [0, 0, 0, 0, 0]
    assert sinc3.words([0, 1] * 320)[2:] == [1048576, 1048576, 1048576]
    assert sinc3.words([1, 0] * 320)[2:] == [1048576, 1048576, 1048576]


def test_fill_words_of_all_ones():
    # word 0 sums the first 128 taps, (j + 1)(j + 2) / 2 for j up to 127, which is C(130, 3);
    # word 1 lacks only the last 126 taps, which mirror the first 126 and sum to C(128, 3)
    first = 130 * 129 * 128 // 6
    second = 128**3 - 128 * 127 * 126 // 6
    assert (first, second) == (357760, 1755776)
    assert sinc3.words([1] * 384)[:2] == [357760, 1755776]
    assert sinc3.words([1] * 12, 4) == [20, 60, 64]


def test_words_are_unwrapped_python_integers():
    for bits in ([1] * 512, np.ones(512, dtype=np.int32), np.ones(512, dtype=bool), np.ones(512)):
        words = sinc3.words(bits)
        assert words[-1] == 2097152
        assert all(type(word) is int for word in words)
    assert sinc3.words(tuple([True] * 384))[-1] == 2097152
    assert sinc3.words([np.int32(1)] * 384)[-1] == 2097152


@pytest.mark.parametrize(
    "bits, message",
    [
        ([0, 1, 2, 0] * 32, "bit 2"),
        ([0.0, 1.0, math.nan, 0.0] * 32, "bit 2"),
        ([0.0, 0.5] * 64, "bit 1"),
        (np.array([0.0, 1.0, np.inf, 1.0] * 32), "bit 2"),
        ([0, 1, -1, 0] * 32, "bit 2"),
        ([0, 1, "1", 0] * 32, "bit 2"),
        ([0, 1, None, 0] * 32, "bit 2"),
        ([], "empty"),
        (np.array([], dtype=int), "empty"),
        ("01" * 64, "str"),
        (b"\x00\x01" * 64, "bytes"),
        (None, "NoneType"),
        (np.ones((2, 128), dtype=int), "one-dimensional"),
        ([1] * 127, "127 bits"),
        ([1] * 129, "129 bits"),
    ],
)
def test_garbled_bits_raise(bits, message):
    with pytest.raises(ValueError, match=message):
        sinc3.words(bits)


@pytest.mark.parametrize("ratio", [0, -128, 2.0, True, "128"])
def test_bad_ratio_raises(ratio):
    with pytest.raises(ValueError, match="ratio"):
        sinc3.words([1] * 256, ratio)
    with pytest.raises(ValueError, match="ratio"):
        sinc3.kernel(ratio)


def test_mean():
    assert sinc3.mean([1] * 384) == 1.0
    assert sinc3.mean([0] * 382) == 0.0
    assert sinc3.mean([1, 0, 0, 0] * 96) == 0.25
    assert sinc3.mean([0, 0, 1, 0] * 96) == 0.25
    assert sinc3.mean([1, 1, 0, 1] * 96) == 0.75
    assert sinc3.mean([0, 1] * 192) == 0.5

    generator = random.Random(7)
    bits = [generator.randint(0, 1) for _ in range(384)]
    assert sinc3.mean(bits) == sinc3.words(bits)[-1] / 2097152
    assert sinc3.mean(bits) == sinc3.mean(bits[2:])
    assert isinstance(sinc3.mean(np.array(bits)), float)


def test_mean_weights_the_middle():
    # one late one lands on tap 0 (weight 1), one in the middle on tap 190 (weight 12288)
    late = [0] * 383 + [1]
    middle = [0] * 384
    middle[383 - 190] = 1
    assert sinc3.mean(late) == 1 / 2097152
    assert sinc3.mean(middle) == 12288 / 2097152


def test_mean_rejects_short_and_garbled_streams():
    assert sinc3.mean([1] * 382) == 1.0
    with pytest.raises(ValueError, match="381 bits"):
        sinc3.mean([1] * 381)
    with pytest.raises(ValueError, match="empty"):
        sinc3.mean([])
    with pytest.raises(ValueError, match="bit 5"):
        sinc3.mean([1] * 5 + [2] + [1] * 378)
