"""The supply bench and its feedback-edge script, held against a stand-in modulator of known current and delays."""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
SCRIPT = ROOT / "benches" / "supply_edges.py"
STANDIN = ROOT / "tests" / "cases" / "supply_standin.spice"
CONFIGURATION = ROOT / "signoff" / "modulator.toml"
KNOWN = {"LOAD": "180k", "CURRENT": "20u", "EARLY_RISE": "1.0n", "EARLY_FALL": "1.0n",
         "LATE_RISE": "1.5n", "LATE_FALL": "1.5n", "STEP_TIME": "1"}
# 10 uA in the load, 20 uA for 10 ns of every 50 ns and 0.9 uA in the VCM divider
IDD_UA = 14.9

specification = importlib.util.spec_from_file_location("supply_edges", SCRIPT)
supply_edges = importlib.util.module_from_spec(specification)
specification.loader.exec_module(supply_edges)


# runs of the deck and the script

def standin(folder, extra="", **changes):
    text = STANDIN.read_text()
    for key, value in (KNOWN | changes).items():
        text = text.replace(key, value)
    text = text.replace("\n.ends", f"\n{extra}\n.ends")
    path = Path(folder) / "standin.spice"
    path.write_text(text)
    return path


def simulate(folder, netlist):
    """Figures of the deck on a netlist, and the run's folder.

    The stand-in holds no device of the kit, so the kit's models are left out."""
    run = Path(folder) / "run"
    return ngspice.figures(ngspice.simulate(ngspice.prepare(DECK, netlist, models=False), run)), run


def edges(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def edge_figures(folder):
    done = edges(folder)
    assert done.returncode == 0, done.stderr
    return ngspice.figures(done.stdout)


def run_standin(tmp_path, extra="", **changes):
    found, run = simulate(tmp_path, standin(tmp_path, extra, **changes))
    return found | edge_figures(run), run


# supply current

def test_known_supply_current(tmp_path):
    found, _ = run_standin(tmp_path)
    assert found["idd_ua"] == [pytest.approx(IDD_UA, rel=0.01)]


def test_current_in_first_half_of_window(tmp_path):
    """10 uA more from the start of the window at 2.2 us to its middle at 8.6 us adds 5 uA to the mean."""
    extra = "Iextra vdd vss PWL(0 0 2.2u 0 2.2001u 10u 8.6u 10u 8.6001u 0)"
    found, _ = run_standin(tmp_path, extra)
    assert found["idd_ua"] == [pytest.approx(19.9, rel=0.01)]


def test_current_while_settling_is_left_out(tmp_path):
    extra = "Iextra vdd vss PWL(0 10u 2.1u 10u 2.1001u 0)"
    found, _ = run_standin(tmp_path, extra)
    assert found["idd_ua"] == [pytest.approx(IDD_UA, rel=0.01)]


# feedback timing

def test_fixed_delay_has_no_spread(tmp_path):
    """The record starts at the first time point from 2.2 us on, which at a step limit of one period comes
    before the window's first falling edge of CLK at 2.21 us, and ends at 15 us."""
    found, run = run_standin(tmp_path)
    times = supply_edges.read(run / supply_edges.RECORD)["time"]
    assert 2.2e-6 <= times[0] < 2.21e-6
    assert times[-1] == pytest.approx(15e-6, abs=1e-15)
    assert found["feedback_spread_ns"][0] < 0.005
    # the flip-flop's 1 ns, picoseconds of bridges and gates, and up to the deck's 0.1 ns step before the bridge
    # sees CLK fall
    assert 1.0 <= found["feedback_delay_ns"][0] < 1.1
    assert found["feedback_edges"] == [256]
    assert found["feedback_delay_ns"][0] < row_limit("feedback_delay_ns")


def row_limit(name):
    rows = [row for row in tomllib.loads(CONFIGURATION.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{CONFIGURATION} holds {len(rows)} rows {name}"
    return rows[0]["max"]


def test_feedback_on_the_rising_edge_fails_the_delay_row(tmp_path):
    """Both flip-flops clocked on the rising edge of CLK, 25 ns after its fall: the delay is steady, so the spread
    row passes and only the delay row sees it."""
    path = standin(tmp_path)
    text = path.read_text()
    for flip_flop in ("Aearly early_qb", "Alate late_qb"):
        text = text.replace(f"{flip_flop} falling_clock", f"{flip_flop} digital_clock")
    assert text.count("digital_clock") == 4
    path.write_text(text)
    found, run = simulate(tmp_path, path)
    found |= edge_figures(run)
    assert found["feedback_spread_ns"][0] < row_limit("feedback_spread_ns")
    assert 26.0 <= found["feedback_delay_ns"][0] < 26.1
    assert found["feedback_delay_ns"][0] > 2 * row_limit("feedback_delay_ns")


@pytest.mark.parametrize("first, second", [("1.6n", "1.0n"), ("1.0n", "1.6n")])
def test_alternating_delays(tmp_path, first, second):
    """The window's first feedback edge is a falling one, so the fall delay comes first."""
    found, run = run_standin(tmp_path, EARLY_FALL=first, EARLY_RISE=second)
    delays = supply_edges.delays(supply_edges.read(run / supply_edges.RECORD))
    assert (delays[0] > delays[1]) == (first == "1.6n")
    assert found["feedback_spread_ns"] == [pytest.approx(0.6, abs=0.02)]
    assert found["feedback_edges"] == [256]


def test_delay_step_in_window_is_found(tmp_path):
    """The delay steps from 1.0 ns to 1.5 ns 20 ns after the falling edge at 8.61 us."""
    found, run = run_standin(tmp_path, STEP_TIME="8.63u")
    delays = supply_edges.delays(supply_edges.read(run / supply_edges.RECORD))
    assert delays[0] < delays[-1]
    assert sum(delay > 1.25e-9 for delay in delays) == 127
    assert found["feedback_spread_ns"] == [pytest.approx(0.5, abs=0.02)]


def test_stuck_feedback_fails(tmp_path):
    path = standin(tmp_path)
    path.write_text(path.read_text().replace("Aearly early_qb", "Aearly early_q"))
    _, run = simulate(tmp_path, path)
    done = edges(run)
    assert done.returncode != 0
    assert "DOUT crosses mid-rail 0 times" in done.stderr


# records written here

PERIOD_NS = 50
PERIODS = 256
SUPPLY = 1.8
# DOUT of its own that crosses mid-rail twice, for records whose FEEDBACK does not toggle
DOUT_TWICE = [(0, 0.0), (100, 0.0), (100.1, SUPPLY), (200, SUPPLY), (200.1, 0.0), (PERIODS * PERIOD_NS, 0.0)]


def record(delays, extra_edges_ns=(), feedback_high=SUPPLY, dout=None, periods=PERIODS, moved_fall=(0, 0.0),
           supply=SUPPLY):
    """Text of a record as the deck writes it: CLK falls 10 ns into each period, as in the bench's window.

    delays[k] is the feedback edge's delay in ns after the k-th falling edge of CLK, or None for no edge, and
    extra_edges_ns adds feedback edges at those times. DOUT is the complement of FEEDBACK unless dout gives
    its (ns, V) corners. moved_fall moves one falling edge of CLK by some ns. supply is the VDD column; CLK and DOUT
    keep their 1.8 V levels."""
    clock = []
    for index in range(periods):
        start = index * PERIOD_NS
        fall = start + 10 + (moved_fall[1] if index == moved_fall[0] else 0)
        clock += [(start, SUPPLY), (fall, SUPPLY), (fall + 0.1, 0), (start + 35, 0), (start + 35.1, SUPPLY)]
    end = periods * PERIOD_NS
    clock.append((end, SUPPLY))

    feedback = toggling(delays, extra_edges_ns, feedback_high, end)
    if dout is None:
        dout = complement(feedback)

    times = np.unique([time for corners in (clock, feedback, dout) for time, _ in corners])
    columns = [np.interp(times, *zip(*corners)) for corners in (clock, feedback, dout)]
    lines = [" time              clk               feedback          dout              vdd"]
    for time, clk, level, output in zip(times, *columns):
        lines.append(f" {time * 1e-9:.10e}  {clk:.10e}  {level:.10e}  {output:.10e}  {supply:.10e}")
    return "\n".join(lines) + "\n"


def toggling(delays, extra_edges_ns=(), high=SUPPLY, end=PERIODS * PERIOD_NS):
    """(ns, V) corners of a wave from 0 V that toggles delays[k] ns after the k-th falling edge of CLK (None for
    no toggle) and at the extra times, each edge 0.1 ns long."""
    toggles = [index * PERIOD_NS + 10.05 + delay for index, delay in enumerate(delays) if delay is not None]
    corners, level = [(0, 0.0)], 0.0
    for toggle in sorted(toggles + list(extra_edges_ns)):
        corners += [(toggle - 0.05, level), (toggle + 0.05, high - level)]
        level = high - level
    corners.append((end, level))
    return corners


def complement(corners):
    return [(time, SUPPLY - value) for time, value in corners]


def write(folder, text):
    (Path(folder) / supply_edges.RECORD).write_text(text)
    return edges(folder)


def alternating(first, second):
    return [first if index % 2 == 0 else second for index in range(PERIODS)]


@pytest.mark.parametrize("first, second", [(1.6, 1.0), (1.0, 1.6)])
def test_clean_record_gives_its_spread(tmp_path, first, second):
    done = write(tmp_path, record(alternating(first, second)))
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    assert found["feedback_spread_ns"] == [pytest.approx(0.6, abs=1e-4)]
    assert found["feedback_delay_ns"] == [pytest.approx(1.6, abs=1e-4)]
    assert found["feedback_edges"] == [PERIODS]
    assert found["dout_density"] == [pytest.approx(hand_density(first, second), abs=1e-4)]


def test_two_feedback_edges_with_a_stuck_dout_fail(tmp_path):
    """FEEDBACK and DOUT toggle together in two periods only, so DOUT is high for all but one period at a
    mid-scale input."""
    done = write(tmp_path, record([None] * 100 + [1.0, 1.3] + [None] * 154))
    assert done.returncode != 0
    assert "DOUT is high 99.6 % of the window" in done.stderr


def test_feedback_following_two_of_many_dout_toggles_fails(tmp_path):
    dout = complement(toggling(alternating(1.0, 1.6)))
    done = write(tmp_path, record([None] * 100 + [1.0, 1.3] + [None] * 154, dout=dout))
    assert done.returncode != 0
    assert "at 10.0500 ns DOUT toggles and there is no FEEDBACK edge" in done.stderr


@pytest.mark.parametrize("missing", [0, 77, PERIODS - 1])
def test_dout_toggle_without_feedback_edge_fails(tmp_path, missing):
    delays = alternating(1.0, 1.6)
    delays[missing] = None
    done = write(tmp_path, record(delays, dout=complement(toggling(alternating(1.0, 1.6)))))
    assert done.returncode != 0
    assert f"at {missing * PERIOD_NS + 10.05:.4f} ns DOUT toggles and there is no FEEDBACK edge" in done.stderr


@pytest.mark.parametrize("missing", [0, 77, PERIODS - 1])
def test_feedback_edge_without_dout_toggle_fails(tmp_path, missing):
    delays = alternating(1.0, 1.6)
    delays[missing] = None
    done = write(tmp_path, record(alternating(1.0, 1.6), dout=complement(toggling(delays))))
    assert done.returncode != 0
    assert f"at {missing * PERIOD_NS + 10.05:.4f} ns DOUT does not toggle and there is a FEEDBACK edge" in done.stderr


def test_dout_crossing_twice_in_a_period_fails(tmp_path):
    """DOUT leaves out its toggle in the period from 4,010.05 ns and crosses at 4,030 and 4,032 ns instead."""
    delays = alternating(1.0, 1.6)
    delays[80] = None
    done = write(tmp_path, record(alternating(1.0, 1.6),
                                  dout=complement(toggling(delays, extra_edges_ns=[4030.0, 4032.0]))))
    assert done.returncode != 0
    assert "DOUT crosses mid-rail 2 times in the period after the falling edge of CLK at 4010.0500 ns" in done.stderr


def hand_density(first, second):
    """DOUT's high share from the first falling edge of CLK at 10.05 ns to the record's end at 12,800 ns, for a
    FEEDBACK that rises first-delay and falls second-delay after its falling edges, DOUT its complement: high until
    the first rise, then for 50 + first - second ns in each of the 127 whole pairs, and from the last fall to the
    end (39.95 ns - second)."""
    high = first + 127 * (50 + first - second) + 39.95 - second
    return high / (PERIODS * PERIOD_NS - 10.05)


@pytest.mark.parametrize("first, second, passes", [(1.0, 10.9, True), (1.0, 11.0, False),
                                                   (11.0, 1.0, True), (11.1, 1.0, False)])
def test_dout_density_at_its_edge(tmp_path, first, second, passes):
    """The shares lie just inside and just past 0.5 +- 0.1: 0.4005, 0.3995, 0.5997 and 0.6007."""
    share = hand_density(first, second)
    assert (abs(share - 0.5) <= supply_edges.DENSITY_TOLERANCE) == passes
    done = write(tmp_path, record(alternating(first, second)))
    if passes:
        assert done.returncode == 0, done.stderr
        assert ngspice.figures(done.stdout)["dout_density"] == [pytest.approx(share, abs=1e-4)]
    else:
        assert done.returncode != 0
        assert f"DOUT is high {100 * share:.1f} % of the window" in done.stderr


def test_feedback_edge_before_first_clock_edge_is_left_out(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), extra_edges_ns=[5.0]))
    assert done.returncode == 0, done.stderr
    assert ngspice.figures(done.stdout)["feedback_spread_ns"] == [pytest.approx(0.6, abs=1e-4)]


def test_single_feedback_edge_fails(tmp_path):
    done = write(tmp_path, record([None] * 100 + [1.0] + [None] * 155, dout=DOUT_TWICE))
    assert done.returncode != 0
    assert "FEEDBACK has 1 edges" in done.stderr


def test_no_feedback_edge_fails(tmp_path):
    done = write(tmp_path, record([None] * PERIODS, dout=DOUT_TWICE))
    assert done.returncode != 0
    assert "FEEDBACK has 0 edges" in done.stderr


def test_feedback_short_of_mid_rail_fails(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), feedback_high=0.85,
                                  dout=DOUT_TWICE))
    assert done.returncode != 0
    assert "FEEDBACK has 0 edges" in done.stderr


def test_feedback_glitch_fails(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), extra_edges_ns=[130.0, 131.0]))
    assert done.returncode != 0
    assert "crosses mid-rail 3 times in the period" in done.stderr


def test_feedback_crossing_twice_in_a_period_fails(tmp_path):
    """An extra pair of edges in a period without its own edge."""
    delays = alternating(1.0, 1.6)
    delays[2] = None
    done = write(tmp_path, record(delays, extra_edges_ns=[130.0, 131.0]))
    assert done.returncode != 0
    assert "FEEDBACK crosses mid-rail 2 times in the period" in done.stderr


@pytest.mark.parametrize("supply", [0.0, -1.8])
def test_supply_at_or_below_zero_fails(tmp_path, supply):
    done = write(tmp_path, record(alternating(1.0, 1.6), supply=supply))
    assert done.returncode != 0
    assert f"holds a supply of {supply:g} V" in done.stderr


def test_dout_short_of_mid_rail_fails(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), dout=[(0, 0.3), (PERIODS * PERIOD_NS, 0.3)]))
    assert done.returncode != 0
    assert "DOUT crosses mid-rail 0 times" in done.stderr


def test_dout_single_crossing_fails(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), dout=[(0, 0.0), (100, 0.0), (100.1, SUPPLY),
                                                                 (PERIODS * PERIOD_NS, SUPPLY)]))
    assert done.returncode != 0
    assert "DOUT crosses mid-rail 1 times" in done.stderr


@pytest.mark.parametrize("periods", [PERIODS - 1, PERIODS + 1])
def test_wrong_number_of_periods_fails(tmp_path, periods):
    done = write(tmp_path, record(([1.0, 1.6] * PERIODS)[:periods], periods=periods))
    assert done.returncode != 0
    assert f"holds {periods} falling edges of CLK" in done.stderr


def test_clock_edge_within_tolerance_passes(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), moved_fall=(77, 0.008)))
    assert done.returncode == 0, done.stderr


def test_clock_edge_off_its_period_fails(tmp_path):
    done = write(tmp_path, record(alternating(1.0, 1.6), moved_fall=(77, 0.012)))
    assert done.returncode != 0
    assert "is not a whole number" in done.stderr


def test_missing_record_fails(tmp_path):
    done = edges(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_missing_folder_setting_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_empty_record_fails(tmp_path):
    done = write(tmp_path, "")
    assert done.returncode != 0
    assert "empty" in done.stderr


def test_record_cut_in_a_line_fails(tmp_path):
    text = record(alternating(1.0, 1.6))
    done = write(tmp_path, text[:len(text) // 2])
    assert done.returncode != 0
    assert "cut short" in done.stderr


def test_record_cut_after_a_line_fails(tmp_path):
    lines = record(alternating(1.0, 1.6)).split("\n")
    done = write(tmp_path, "\n".join(lines[:len(lines) // 2]) + "\n")
    assert done.returncode != 0
    assert "falling edges of CLK, not 256" in done.stderr


def test_garbled_value_fails(tmp_path):
    lines = record(alternating(1.0, 1.6)).split("\n")
    lines[500] = lines[500].replace("e-06", "e-0x", 1)
    done = write(tmp_path, "\n".join(lines))
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_swapped_columns_fail(tmp_path):
    text = record(alternating(1.0, 1.6)).replace("clk               feedback", "feedback          clk", 1)
    done = write(tmp_path, text)
    assert done.returncode != 0
    assert "names the columns" in done.stderr


def test_missing_value_fails(tmp_path):
    lines = record(alternating(1.0, 1.6)).split("\n")
    lines[500] = lines[500].rsplit(" ", 2)[0]
    done = write(tmp_path, "\n".join(lines))
    assert done.returncode != 0
    assert "line 501 holds 4 values" in done.stderr


def test_time_going_back_fails(tmp_path):
    lines = record(alternating(1.0, 1.6)).split("\n")
    lines[500], lines[501] = lines[501], lines[500]
    done = write(tmp_path, "\n".join(lines))
    assert done.returncode != 0
    assert "does not follow" in done.stderr


@pytest.mark.parametrize("net, renamed", [("y", "why"), ("feedback", "driven")])
def test_missing_inner_net_fails(tmp_path, net, renamed):
    path = standin(tmp_path)
    text = path.read_text()
    path.write_text(re.sub(rf"\b{net}\b", renamed, text))
    with pytest.raises(ngspice.SimulationError):
        simulate(tmp_path, path)
