"""The retimer's timing script and the driver's on-resistance script, on records and logs of known content."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


timing = load("retimer_timing")
resistance = load("driver_resistance")


def record(path, delays, drift=0.0):
    """CLK, FEEDBACK and held as wrdata writes them, FEEDBACK following DECISIONS at the given delays."""
    time = np.arange(0, timing.RISE_NS + len(timing.DECISIONS) * timing.PERIOD_NS, 0.01)
    clock = np.where(((time - timing.RISE_NS) % timing.PERIOD_NS < 25) & (time >= timing.RISE_NS), 1.8, 0.0)
    feedback = np.full_like(time, 1.8)
    held = np.zeros_like(time)
    for index in range(1, len(timing.DECISIONS)):
        fall = index * timing.PERIOD_NS
        level = 0.0 if timing.DECISIONS[index - 1] else 1.8
        feedback[time >= fall + delays[index % len(delays)]] = level
        high = (time > fall - 24) & (time < fall)
        held[high] = np.linspace(0, drift, high.sum())
    columns = np.column_stack([time * 1e-9, clock, time * 1e-9, feedback, time * 1e-9, held])
    np.savetxt(path, columns)
    return path


def test_known_delays_and_drift(tmp_path):
    least, most, spread, drift = timing.measure(record(tmp_path / "r.txt", [0.4, 0.5], drift=0.2))
    assert least == pytest.approx(0.4, abs=0.011) and most == pytest.approx(0.5, abs=0.011)
    assert spread == pytest.approx(0.1, abs=0.011)
    assert drift == pytest.approx(0.2, abs=0.01)
    assert timing.measure(record(tmp_path / "s.txt", [0.5, 0.4]))[2] == pytest.approx(0.1, abs=0.011)


def test_a_missing_edge_fails(tmp_path):
    path = record(tmp_path / "r.txt", [0.4])
    data = np.loadtxt(path)
    data[:, 3] = 1.8
    np.savetxt(path, data)
    with pytest.raises(RuntimeError, match="crosses mid-rail 0 times"):
        timing.measure(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        timing.measure(tmp_path / "none.txt")


def test_hand_resistance_of_a_plain_card():
    card = dict(u0=0.04, ute=0.0, ua=0.0, ub=0.0, toxe=4e-9, lint=0.0, wint=0.0, rdsw=100.0)
    size = dict(w=2.0, l=0.15)
    oxide = resistance.PERMITTIVITY / 4e-9
    expected = 0.15 / (0.04 * oxide * 2.0 * (1.8 - 0.8)) + 50.0
    assert resistance.by_hand(card, size, 0.8, 27.0) == pytest.approx(expected, rel=1e-3)
    assert resistance.by_hand(card, size, -0.8, 27.0) == pytest.approx(expected, rel=1e-3)


def test_a_figure_ngspice_did_not_print_fails():
    with pytest.raises(RuntimeError, match="values of rn"):
        resistance.values("rp = 1.0\n", "rn", 1)
    assert resistance.values("rn = 3.5e+02\n        vth  0.82\n", "vth", 1) == [0.82]
