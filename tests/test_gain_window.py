"""The gain window check's arithmetic on second-order bit patterns of known density, without ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gain_window  # noqa: E402

VDD = 1.8


def pattern(density, count):
    """Bits of a second-order digital sigma-delta loop of the given density."""
    first = second = 0.0
    bit = 0
    bits = []
    for _ in range(count):
        first += density - bit
        second += first - bit
        bit = 1 if second >= 0 else 0
        bits.append(bit)
    return np.array(bits)


def test_known_gain_is_the_long_gain():
    error, long_gain, periods = gain_window.errors(pattern(0.2425, 3000), pattern(0.7575, 3000),
                                                   0.25 * VDD, 0.75 * VDD, VDD, 128)
    assert long_gain == pytest.approx(1.03, abs=1e-5)
    assert periods == 2998
    assert error.size == 3000 - 382 + 1
    assert error.max() < 0.01


def test_inputs_in_either_order_give_one_gain():
    low, high = pattern(0.2425, 1200), pattern(0.7575, 1200)
    _, forward, _ = gain_window.errors(low, high, 0.25 * VDD, 0.75 * VDD, VDD, 128)
    _, backward, _ = gain_window.errors(high, low, 0.75 * VDD, 0.25 * VDD, VDD, 128)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_a_settling_start_shows_at_the_first_starts():
    low, high = pattern(0.25, 3000), pattern(0.75, 3000)
    high[:100] = 1
    error, _, _ = gain_window.errors(low, high, 0.25 * VDD, 0.75 * VDD, VDD, 128)
    assert error[0] > 0.27
    assert error[-1] < 0.01


def test_records_of_unequal_length_fail():
    with pytest.raises(gain_window.WindowError, match="1000 and 999"):
        gain_window.errors(pattern(0.25, 1000), pattern(0.75, 999), 0.45, 1.35, VDD, 128)


def test_a_record_too_short_for_the_long_window_fails():
    # a long window of twice the ratio needs 3 x 256 - 2 = 766 bits
    gain_window.errors(pattern(0.25, 766), pattern(0.75, 766), 0.45, 1.35, VDD, 128)
    with pytest.raises(gain_window.WindowError, match="too short"):
        gain_window.errors(pattern(0.25, 763), pattern(0.75, 763), 0.45, 1.35, VDD, 128)


def test_error_just_past_the_resolution_fails():
    lines, holds = gain_window.judge([0.271, 0.1, 0.1, 0.1], 0.27)
    assert not holds
    assert "0.2710 % at start 0" in lines[1]
    lines, holds = gain_window.judge([0.269, 0.1, 0.1, 0.1], 0.27)
    assert holds


@pytest.mark.parametrize("error, start", [([0.1, 0.2, 0.3, 0.0, 0.0, 0.0], 2), ([0.3, 0.2, 0.1, 0.0, 0.0, 0.0], 0)])
def test_worst_start_in_either_order(error, start):
    lines, _ = gain_window.judge(error, 0.27)
    assert f"0.3000 % at start {start}" in lines[1]


def test_only_the_first_half_of_starts_is_judged():
    _, holds = gain_window.judge([0.1, 0.1, 0.1, 0.1, 0.1, 0.5], 0.27)
    assert holds
    _, holds = gain_window.judge([0.1, 0.1, 0.1, 0.5, 0.1, 0.1], 0.27)
    assert not holds


@pytest.mark.parametrize("error", [[], [0.1], [0.1, float("nan")], [[0.1, 0.2]]])
def test_garbled_errors_fail(error):
    with pytest.raises(gain_window.WindowError):
        gain_window.judge(error, 0.27)


def test_the_long_deck_runs_longer():
    text = (ROOT / "benches" / "gain.sp").read_text()
    longer = gain_window.long_deck(text, 3000)
    assert "set stop = 150.045000u" in longer
    assert "set stop = 19.145u" not in longer


@pytest.mark.parametrize("edit", ["", "set stop = 1u\nset stop = 2u"])
def test_a_deck_without_one_stop_time_fails(edit):
    text = (ROOT / "benches" / "gain.sp").read_text().replace("set stop = 19.145u", edit)
    with pytest.raises(gain_window.WindowError, match="stop time once"):
        gain_window.long_deck(text, 3000)
