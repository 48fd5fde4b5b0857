"""The paper's loop with an ideal comparator: bit density, decision timing and sense, the output filter."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import paper

VDD = 5.0
PERIOD = 1e-7
STOP = "0.2m"
PERIODS = 2000

# The loop's DC error is a gain error about mid-scale from the movement of X, which swings by about
# 0.5 V in a period here. 2000 periods gave 0.053 at 5 % and 0.947 at 95 % of VDD, and 0.252 and
# 0.7485 at 25 % and 75 %. 0.5 % of full scale holds that, and a swapped sense (0.75 for 0.25) or an
# Rfb of twice Rin (0 for 0.25) fails by far.
DENSITY_TOLERANCE = 0.005

# The paper's output filter, a second-order low-pass at 16 kHz with a Q of 0.33.
FILTER_HZ = 16e3
FILTER_Q = 0.33


def hand_gain(frequency):
    ratio = frequency / FILTER_HZ
    return 1 / math.sqrt((1 - ratio ** 2) ** 2 + (ratio / FILTER_Q) ** 2)


@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_bit_density_follows_a_dc_input(fraction, tmp_path):
    found = paper.run(tmp_path, tstop=STOP, vin_start=fraction * VDD, vin_end=fraction * VDD)
    assert found.bits.dtype == np.uint8 and len(found.bits) == PERIODS
    assert set(np.unique(found.bits)) == {0, 1}
    assert abs(found.bits.mean() - fraction) <= DENSITY_TOLERANCE, found.bits.mean()
    assert found.parameters["tstop"] == pytest.approx(2e-4) and found.parameters["vin_start"] == fraction * VDD
    assert 0 < found.analysis_seconds <= found.seconds


def test_filtered_output_every_10_us(tmp_path):
    found = paper.run(tmp_path, tstop=STOP, vin_start=0.25 * VDD, vin_end=0.25 * VDD)
    assert np.allclose(found.times, 10e-6 * np.arange(1, 21))
    assert len(found.filtered) == 20
    assert abs(found.filtered[-1] / VDD - 0.25) < 2 * DENSITY_TOLERANCE


def test_each_bit_is_the_sign_of_y_at_its_rising_edge(tmp_path):
    """A second run samples every half period, so the odd samples fall on the rising edges of CLK, and
    each decision shows in DOUT at the next mid-period sample."""
    text = paper.with_parameters(paper.DECK.read_text(), {"tstop": "0.1m", "vin_start": "3", "vin_end": "3"})
    text = text.replace(".tran {1/fclk} {tstop} uic", ".tran {0.5/fclk} {tstop} uic")
    text = text.replace("save dout filtered", "save dout y vcm")
    text = text.replace("wrdata paper_loop.txt dout filtered", "wrdata edges.txt dout y vcm")
    assert text.count("0.5/fclk} {tstop}") == 1 and "edges.txt" in text
    ngspice.simulate(text, tmp_path)
    times, dout, y, vcm = np.loadtxt(tmp_path / "edges.txt", skiprows=1).T
    steps = np.rint(times / (PERIOD / 2)).astype(int)
    assert np.array_equal(steps, np.arange(1, 2001))
    at_edges = (y - vcm)[steps % 2 == 1]
    bits = dout[steps % 2 == 0] > VDD / 2
    assert len(at_edges) == len(bits) == 1000
    assert np.array_equal(bits, at_edges > 0)
    assert 0.55 < bits.mean() < 0.65


def test_count_of_bits_is_the_count_of_periods(tmp_path):
    found = paper.run(tmp_path, tstop="0.05m", fclk="20meg", vin_start=1.0, vin_end=4.0, tramp="0.05m")
    assert len(found.bits) == 1000
    assert found.parameters["fclk"] == 2e7


# output filter, alone

def filter_deck(source, stop):
    """The deck's own filter and parameters, driven by the given source.

    The step is 50 ns because s_xfer lags its input by about one and a half time steps (4.3 degrees at
    16 kHz with a 0.5 us step, 0.9 degrees with 0.1 us). In the loop the steps are at most a clock period."""
    text = paper.DECK.read_text()
    lines = re.findall(r"(?im)^\.param\s.*$", text)
    block = re.search(r"(?ims)^\.subckt lowpass\s.*?^\.ends", text).group(0)
    return "\n".join(["* the paper's output filter alone", *lines, block, f"VIN in 0 {source}",
                      "XFILTER in out lowpass", ".option interp", f".tran 0.05u {stop}", ".control", "run",
                      "set wr_singlescale", "wrdata response.txt v(out)", ".endc", ".end", ""])


def response(tmp_path, source, stop):
    ngspice.simulate(filter_deck(source, stop), tmp_path)
    return np.loadtxt(tmp_path / "response.txt").T


def test_filter_dc_gain_is_one(tmp_path):
    times, out = response(tmp_path, "pwl(0 0 1n 1)", "1m")
    assert out[-1] == pytest.approx(1.0, abs=1e-3)
    assert out[np.searchsorted(times, 10e-6)] < 0.5


@pytest.mark.parametrize("frequency", [FILTER_HZ, 4e3])
def test_filter_gain_against_the_hand_value(frequency, tmp_path):
    """|H| is Q at 16 kHz and 0.830 at 4 kHz; the amplitude is fitted over the last whole cycles."""
    cycles = 20
    times, out = response(tmp_path, f"sin(0 1 {frequency:g})", f"{cycles / frequency:.9g}")
    late = times >= (cycles - 8) / frequency
    basis = np.column_stack([np.sin(2 * np.pi * frequency * times[late]),
                             np.cos(2 * np.pi * frequency * times[late]), np.ones(late.sum())])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, out[late], rcond=None)
    assert math.hypot(sine, cosine) == pytest.approx(hand_gain(frequency), rel=0.01)
    if frequency == FILTER_HZ:
        assert hand_gain(frequency) == pytest.approx(FILTER_Q)
        assert math.degrees(math.atan2(cosine, sine)) == pytest.approx(-90, abs=1)


# failures

def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ValueError, match="no parameter nokit"):
        paper.run(tmp_path, nokit=1)


def test_stop_time_off_the_periods_fails(tmp_path):
    with pytest.raises(ValueError, match="not a whole number"):
        paper.run(tmp_path, tstop="0.10005m")
    with pytest.raises(ValueError, match="positive numbers"):
        paper.run(tmp_path, tstop="{2*tramp}")


def test_failing_deck_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(paper.DECK.read_text().replace("compare_bridge adc_bridge", "compare_bridge nokit_bridge"))
    with pytest.raises(ngspice.SimulationError):
        paper.run(tmp_path / "run", deck=deck, tstop="0.01m")


def test_deck_without_its_output_raises(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text(paper.DECK.read_text().replace("wrdata paper_loop.txt dout filtered", ""))
    with pytest.raises(ngspice.SimulationError, match="wrote no"):
        paper.run(tmp_path / "run", deck=deck, tstop="0.01m")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: ["time dout"] + lines[1:], "begins"),
    (lambda lines: lines[:5] + [" 1.0e-07  5.0  nan-ish"] + lines[6:], "not three numbers"),
    (lambda lines: lines[:5] + [" 1.0e-07  5.0"] + lines[6:], "not three numbers"),
    (lambda lines: lines[:5] + [" 1.0e-07  5.0  inf"] + lines[6:], "finite"),
])
def test_garbled_output_raises(garble, message, tmp_path):
    paper.run(tmp_path, tstop="0.01m")
    path = tmp_path / paper.OUTPUT
    assert len(paper.read(path)[0]) == 100
    path.write_text("\n".join(garble(path.read_text().split("\n"))))
    with pytest.raises(ngspice.SimulationError, match=message):
        paper.read(path)


def good_samples(count=10):
    times = PERIOD * np.arange(1, count + 1)
    return times, np.where(np.arange(count) % 2 == 0, VDD, 0.0)


def test_decisions_of_clean_samples():
    times, dout = good_samples()
    assert list(paper.decisions(times, dout, 1 / PERIOD, VDD, 10)) == [1, 0] * 5


@pytest.mark.parametrize("change, message", [
    (lambda times, dout: (times[:-1], dout[:-1]), "9 samples of DOUT for 10 periods"),
    (lambda times, dout: (times - PERIOD / 2, dout), "not at the multiples"),
    (lambda times, dout: (times, np.where(np.arange(10) == 3, VDD / 2, dout)), "between the rails"),
    (lambda times, dout: (times, dout + 1e-3), "between the rails"),
])
def test_decisions_of_bad_samples_raise(change, message):
    times, dout = change(*good_samples())
    with pytest.raises(ngspice.SimulationError, match=message):
        paper.decisions(times, dout, 1 / PERIOD, VDD, 10)


def test_samples_near_an_edge_raise(monkeypatch):
    """With a clearance of half a period every mid-period sample counts as near an edge."""
    monkeypatch.setattr(paper, "CLEARANCE", PERIOD / 2)
    with pytest.raises(ngspice.SimulationError, match="from a rising edge"):
        paper.decisions(*good_samples(), 1 / PERIOD, VDD, 10)


@pytest.mark.parametrize("text, value", [("10meg", 1e7), ("50k", 5e4), ("10p", 1e-11), ("10m", 1e-2),
                                         ("1.5u", 1.5e-6), ("5", 5.0), ("1e-3", 1e-3), ("16kHz", 1.6e4)])
def test_spice_numbers(text, value):
    assert paper.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{vdd}", "abc", "", "1..2"])
def test_spice_number_rejects_other_text(text):
    with pytest.raises(ValueError):
        paper.spice_number(text)


def test_parameters_are_read_and_replaced():
    text = ".param a=1 b={a*2}\n.param c=3k\nR1 x 0 {c}\n"
    assert paper.parameters(text) == {"a": "1", "b": "{a*2}", "c": "3k"}
    changed = paper.with_parameters(text, {"b": "7", "C": "4k"})
    assert paper.parameters(changed) == {"a": "1", "b": "7", "c": "4k"}
    assert changed.endswith("R1 x 0 {c}\n")
    with pytest.raises(ValueError, match="twice"):
        paper.parameters(text + ".param a=2\n")
