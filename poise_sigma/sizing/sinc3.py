"""Model of the sinc3 decimator, bit for bit with the RTL's unsigned 22-bit words."""

import numbers

import numpy as np

RATIO = 128
WORD_BITS = 22
FULL_SCALE = 2**21
FILL_WORDS = 2


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or ratio < 1:
        raise ValueError(f"ratio = {ratio!r} is unusable; it must be a whole number of at least 1")
    return int(ratio)


def check_bits(bits):
    """The bitstream as a list of Python ints 0 and 1; anything that is not plainly a bit fails."""
    if isinstance(bits, np.ndarray):
        if bits.ndim != 1:
            raise ValueError(f"the bitstream must be one-dimensional, not of shape {bits.shape}")
        bits = bits.tolist()
    elif not isinstance(bits, (list, tuple)):
        raise ValueError(f"the bitstream must be a list, tuple or numpy array of 0 and 1, not {type(bits).__name__}")
    if not bits:
        raise ValueError("the bitstream is empty")

    values = []
    for index, bit in enumerate(bits):
        if isinstance(bit, (bool, np.bool_)):
            values.append(int(bit))
        elif isinstance(bit, (numbers.Integral, float, np.floating)) and bit in (0, 1):
            values.append(int(bit))
        else:
            raise ValueError(f"bit {index} is {bit!r}; every bit must be 0 or 1")
    return values


def kernel(ratio=RATIO):
    ratio = check_ratio(ratio)
    taps = [1]
    for _ in range(3):
        taps = [sum(taps[max(0, n - ratio + 1) : n + 1]) for n in range(len(taps) + ratio - 1)]
    return taps


def weights(ratio=RATIO):
    """Taps of one word over the ratio cubed, oldest bit first, summing to one. The taps are whole numbers
    under 2^53, so float sums of them are exact."""
    return np.array(kernel(ratio), dtype=float) / check_ratio(ratio) ** 3


def words(bits, ratio=RATIO):
    ratio = check_ratio(ratio)
    values = check_bits(bits)
    if len(values) % ratio:
        raise ValueError(f"the bitstream holds {len(values)} bits, not a whole number of words of {ratio} bits")

    # integrators at the bit rate
    first = second = third = 0
    integrated = []
    for n, bit in enumerate(values):
        first += bit
        second += first
        third += second
        if n % ratio == ratio - 1:
            integrated.append(third)

    # combs at the word rate
    output = []
    delayed = [0, 0, 0]
    for value in integrated:
        for stage in range(3):
            value, delayed[stage] = value - delayed[stage], value
        output.append(value)
    return output


def mean(bits, ratio=RATIO):
    """The sinc3-weighted density of the last 3 ratio - 2 bits, 0 to 1."""
    ratio = check_ratio(ratio)
    values = check_bits(bits)
    taps = kernel(ratio)
    if len(values) < len(taps):
        raise ValueError(f"the bitstream holds {len(values)} bits; a full sinc3 word needs {len(taps)}")
    word = sum(tap * bit for tap, bit in zip(taps, reversed(values)))
    return word / ratio**3
