"""The converter bench's post script, on runs of the deck around ideal stand-in converters and on records written
here with known figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import converter, phases

import standins

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "converter.sp"
SCRIPT = ROOT / "benches" / "converter_post.py"
STANDIN = ROOT / "tests" / "cases" / "converter_standin.spice"
KNOWN = {"RGEN": "360k", "COUT": "20p", "CFLY": "10p", "CBOTTOM": "1f", "START": "clk", "DELAY": "6.25n",
         "DEAD": "0.1n", "RINPUT": "700", "RBOTTOM_OUT": "550", "RTOP_OUT": "550", "RGROUND": "800"}
RESISTANCE = {"input": 700.0, "bottom_out": 550.0, "top_out": 550.0, "ground": 800.0}
VIN = 1.8
LOAD = 100e-6
PERIOD = 50e-9
RIPPLE_TOLERANCE = 0.12

converter_post = standins.script("converter_post")


# runs of the deck on the stand-in

def run_standin(folder, **changes):
    """The run's folder of the deck on the stand-in, which holds no device of the kit."""
    netlist = standins.filled(STANDIN, folder, KNOWN | changes)
    run = Path(folder) / "run"
    ngspice.simulate(ngspice.prepare(DECK, netlist, models=False), run)
    return run


def post(folder):
    """The script as signoff runs it: (exit code, figures, error text)."""
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return done.returncode, ngspice.figures(done.stdout), done.stderr


def inverting(delay):
    """The numpy model's delays for the stand-in's delay stages, which invert: half a period more each."""
    return (PERIOD / 2 + delay,) * 3


def model(**changes):
    """The numpy model of the stand-in: its switches, capacitors, dead time and delays."""
    parts = dict(resistance=RESISTANCE, flying=10e-12, output=20e-12, bottom_plate=1e-15, dead_time=0.1e-9,
                 delays=inverting(6.25e-9))
    return converter.steady_state(converter.Stages(**(parts | changes)))


def generator_power(resistance):
    return VIN ** 2 / resistance


@pytest.fixture(scope="module")
def standin_figures(tmp_path_factory):
    code, found, message = post(run_standin(tmp_path_factory.mktemp("converter")))
    assert code == 0, message
    return found


def test_standin_vout_matches_the_numpy_model(standin_figures):
    expected = model()
    assert standin_figures["vout_v"] == [pytest.approx(expected["vout_v"], abs=0.5e-3)]
    assert standin_figures["load_ua"] == [pytest.approx(100, abs=1e-3)]


@pytest.mark.xfail(strict=True, reason="with the delay stages inverting, the stand-in's ripple reads 3.11 mV at the "
                   "deck's settings against the model's 2.36 mV (32 % over); at a step limit of 0.1 ns it reads "
                   "2.34 mV (0.7 % under), so the gap is ngspice's time step at the deck's settings")
def test_standin_ripple_matches_the_numpy_model(standin_figures):
    """With non-inverting delay stages the stand-in's ripple read 8 % under the model's at the deck's settings, and
    0.6 % under at a step limit of 0.1 ns and reltol 1e-5, so 12 % is allowed for ngspice's time step."""
    expected = model()
    assert standin_figures["ripple_mv"] == [pytest.approx(1e3 * expected["ripple_v"], rel=RIPPLE_TOLERANCE)]


def test_standin_efficiency_counts_every_current_from_vin(standin_figures):
    """The stages take half the load's charge from VIN, and RGEN 5 uA more."""
    expected = model()
    supplied = VIN * expected["input_a"] + generator_power(360e3)
    assert standin_figures["input_uw"] == [pytest.approx(1e6 * supplied, rel=2e-3)]
    efficiency = 100 * standin_figures["output_uw"][0] / standin_figures["input_uw"][0]
    assert standin_figures["efficiency_pct"] == [pytest.approx(efficiency, abs=2e-3)]


def test_standin_phase_figures(standin_figures):
    assert standin_figures["phase_order_mismatches"] == [0]
    assert standin_figures["phase_dead_time_ns"] == [pytest.approx(0.1, abs=0.01)]
    assert standin_figures["stage_delay_least_ns"] == [pytest.approx(6.25, abs=0.01)]
    assert standin_figures["stage_delay_most_ns"] == [pytest.approx(6.25, abs=0.01)]


def test_standin_starts_within_a_few_periods(standin_figures):
    assert 0 < standin_figures["startup_ns"][0] < 3 * PERIOD * 1e9
    assert standin_figures["vin_applied_ns"] == [pytest.approx(10.01, abs=1e-3)]


def rgen_for(efficiency_pct):
    """The stand-in's RGEN in Ohm that puts its efficiency at the value, by the numpy model."""
    expected = model()
    output = expected["vout_v"] * LOAD
    return VIN ** 2 / (output / (efficiency_pct / 100) - VIN * expected["input_a"])


@pytest.mark.parametrize("target", [69.6, 70.4])
def test_standin_efficiency_just_past_the_row(tmp_path, target):
    """The model and the bench agree to about 0.1 point on the stand-in, so 0.4 point either side of the row's
    70 % must land on that side."""
    code, found, message = post(run_standin(tmp_path, RGEN=f"{rgen_for(target):.6g}"))
    assert code == 0, message
    assert (found["efficiency_pct"][0] < 70) == (target < 70)
    assert found["efficiency_pct"] == [pytest.approx(target, abs=0.15)]


def test_stages_a_quarter_period_apart_double_the_ripple(tmp_path, standin_figures):
    """Finding C2: four stages 12.5 ns apart change phase in pairs."""
    code, found, message = post(run_standin(tmp_path, DELAY="12.5n"))
    assert code == 0, message
    expected = model(delays=inverting(12.5e-9))
    assert found["ripple_mv"] == [pytest.approx(1e3 * expected["ripple_v"], rel=RIPPLE_TOLERANCE)]
    assert found["ripple_mv"][0] > 1.6 * standin_figures["ripple_mv"][0]


def test_generator_that_never_starts_fails_startup(tmp_path):
    """Finding S3: no phase ever changes, so VOUT never reaches 0.8 V and the run gives no figure."""
    code, found, message = post(run_standin(tmp_path, START="vss"))
    assert code == 1 and not found
    assert "VOUT never reaches 0.8 V" in message and "did not start" in message


# records written here

SUPPLY_RISE = (10e-9, 11e-9)
APPLIED = 10.01e-9
TOOTH = PERIOD / 8
EDGE = 1e-12
GATE_DEAD = 0.1e-9


class Shape:
    """A record of known figures as the deck writes it. VIN and the load rise from 10 to 11 ns, VOUT rises in a
    straight line that passes 0.8 V startup after VIN is applied (1 % of VIN at 10.01 ns) and then saws down by
    ripple in every eighth of a period about its mean, and the input current is constant. The switches' gates keep
    the phase generator's order with a dead time of 0.1 ns and stage delays of an eighth of a period."""

    def __init__(self, periods=35, startup=80e-9, vout=0.858, ripple=6.6e-3, efficiency=80.0, load=LOAD,
                 vout_moves=0.0, input_moves=0.0):
        self.periods, self.startup, self.vout, self.ripple = periods, startup, vout, ripple
        self.efficiency, self.load, self.vout_moves, self.input_moves = efficiency, load, vout_moves, input_moves
        self.stop = SUPPLY_RISE[0] + periods * PERIOD
        self.start = self.stop - converter_post.WINDOW_PERIODS * PERIOD

    def vout_points(self):
        top = self.vout + self.ripple / 2
        begin = SUPPLY_RISE[1]
        slope = converter_post.STARTED_FRACTION * VIN / (APPLIED + self.startup - begin)
        reach = begin + top / slope
        points = [(0.0, 0.0), (begin, 0.0), (reach, top)]
        tooth = math.ceil(reach / TOOTH) + 1
        while tooth * TOOTH < self.stop:
            points += [(tooth * TOOTH, top), (tooth * TOOTH + TOOTH - EDGE, top - self.ripple)]
            tooth += 1
        points.append((self.stop, top))
        return points

    def times(self):
        grid = np.arange(0, self.stop, 0.5e-9)
        corners = [time for time, _ in self.vout_points()] + list(SUPPLY_RISE)
        edges = np.arange(25e-9, self.stop, TOOTH)
        gates = [edges + shift for shift in (0, 0.2e-9, GATE_DEAD, GATE_DEAD + 0.2e-9)]
        moments = np.concatenate([grid, corners, *gates, [self.start, self.stop]])
        moments = np.unique(np.round(moments[(moments >= 0) & (moments <= self.stop)], 15))
        return moments

    def columns(self):
        time = self.times()
        vin = np.interp(time, SUPPLY_RISE, (0, VIN))
        load = np.interp(time, SUPPLY_RISE, (0, self.load))
        corners = np.array(self.vout_points())
        vout = np.interp(time, corners[:, 0], corners[:, 1])
        vout += np.where(time > self.start, self.vout_moves / (8 * PERIOD) * (time - self.start), 0)

        supplied = self.vout * self.load / (self.efficiency / 100) / VIN
        rate = self.input_moves / (PERIOD * (8 - 11.5 * self.input_moves))
        iin = np.where(time >= SUPPLY_RISE[0], supplied, 0.0)
        iin *= np.where(time > self.start, 1 + rate * (time - self.start), 1)

        # CLK rises 25 ns into each period. Stage K's clock follows it K eighths of a period later, inverted in the
        # odd stages, and each phase's switches are on from GATE_DEAD after its clock edge to the next edge.
        def high(begin, length):
            into = (time - 25e-9 - begin) % PERIOD
            return VIN * np.clip(np.minimum(into / 0.2e-9, (length + 0.2e-9 - into) / 0.2e-9), 0, 1)

        waves = {}
        for stage in range(4):
            rise = stage * TOOTH + stage % 2 * PERIOD / 2
            phase1 = high(rise + GATE_DEAD, PERIOD / 2 - GATE_DEAD)
            phase2 = high(rise + PERIOD / 2 + GATE_DEAD, PERIOD / 2 - GATE_DEAD)
            waves |= {f"input_{stage}": VIN - phase1, f"top_out_{stage}": phase2, f"bottom_out_{stage}": phase1,
                      f"ground_{stage}": phase2}
        columns = {"time": time, "clk": high(0, PERIOD / 2), "vin": vin, "vout": vout, "iin": iin, **waves,
                   "load": load}
        return columns


NAMES = ["time", "clk", "vin", "vout", "iin", *converter_post.GATES, "load"]
SPELLINGS = {"schematic": converter_post.COLUMNS, "extracted": converter_post.EXTRACTED_COLUMNS}


def write(folder, columns, header=converter_post.COLUMNS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([columns[name] for name in NAMES])
    lines = [" ".join(["time", *header])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / converter_post.RECORD).write_text("\n".join(lines) + "\n")
    return folder


def written(tmp_path, change=None, header=converter_post.COLUMNS, **shape):
    columns = Shape(**shape).columns()
    if change is not None:
        change(columns)
    return write(tmp_path / "run", columns, header)


class Judge:
    """A stand-in for the phase module that keeps its arguments."""

    def __init__(self, result=None):
        self.result = result or {"dead_time_ns": 0.2, "order_mismatches": 0, "stage_delay_least_ns": 6.1,
                                 "stage_delay_most_ns": 6.4}
        self.calls = []

    def __call__(self, time, vin, waves, start, stop):
        self.calls.append((time, vin, waves, start, stop))
        return self.result


def measured(folder, judge=None):
    return ngspice.figures("\n".join(converter_post.measure(folder, judge or Judge())))


def refused(folder, match, judge=None):
    with pytest.raises(converter_post.PostError, match=match):
        converter_post.measure(folder, judge or Judge())


def test_known_figures(tmp_path):
    found = measured(written(tmp_path))
    assert found["vout_v"] == [pytest.approx(0.858, abs=1e-5)]
    assert found["vout_per_vin"] == [pytest.approx(0.858 / 1.8, abs=1e-5)]
    assert found["ripple_mv"] == [pytest.approx(6.6, abs=1e-4)]
    assert found["efficiency_pct"] == [pytest.approx(80.0, abs=1e-3)]
    assert found["startup_ns"] == [pytest.approx(80.0, abs=1e-3)]
    assert found["vin_applied_ns"] == [pytest.approx(10.01, abs=1e-4)]
    assert found["load_ua"] == [pytest.approx(100, abs=1e-6)]


def test_phase_module_gets_the_window_and_every_gate(tmp_path):
    judge = Judge()
    found = measured(written(tmp_path), judge)
    (time, vin, waves, start, stop), = judge.calls
    assert sorted(waves) == sorted(converter_post.GATES) and len(waves) == 16
    assert start == pytest.approx(1760e-9 - 15 * PERIOD, abs=1e-15) and stop == pytest.approx(1760e-9, abs=1e-15)
    assert len(vin) == len(time) and np.max(vin) == pytest.approx(VIN)
    assert found["phase_dead_time_ns"] == [0.2] and found["phase_order_mismatches"] == [0]
    assert found["stage_delay_least_ns"] == [6.1] and found["stage_delay_most_ns"] == [6.4]


@pytest.mark.parametrize("spelling", ["schematic", "extracted"])
def test_phase_module_on_the_gates_in_either_spelling(tmp_path, spelling):
    found = measured(written(tmp_path, header=SPELLINGS[spelling]), phases.figures)
    assert found["phase_order_mismatches"] == [0]
    assert found["phase_dead_time_ns"] == [pytest.approx(1e9 * GATE_DEAD, abs=1e-6)]
    assert found["stage_delay_least_ns"] == [pytest.approx(6.25, abs=1e-6)]
    assert found["stage_delay_most_ns"] == [pytest.approx(6.25, abs=1e-6)]


def renamed(columns, old, new):
    return tuple(new if column == old else column for column in columns)


@pytest.mark.parametrize("header", [
    renamed(converter_post.COLUMNS, "v(xdut.xstage_2.xground.drive)", "v(xdut.xstage_2_xground_drive)"),
    renamed(converter_post.EXTRACTED_COLUMNS, "v(xdut.xstage_2_xground_drive)", "v(xdut.xstage_2.xground.drive)"),
    renamed(converter_post.COLUMNS, "v(xdut.xstage_2.xground.drive)", "v(xdut.xstage_2/xground/drive)"),
    renamed(converter_post.COLUMNS, "v(xdut.xstage_2.xground.drive)", "v(xdut.xstage_2.xground.gate)"),
])
def test_gates_in_mixed_or_foreign_spelling_fail(tmp_path, header):
    refused(written(tmp_path, header=header), r"names the columns .* not time v\(clk\) v\(vin\) v\(vout\) iin "
            r"v\(xdut\.xstage_0\.xinput\.drive\)")


# just past each row's limit

@pytest.mark.parametrize("value", [69.99, 70.01])
def test_efficiency_near_the_row(tmp_path, value):
    assert measured(written(tmp_path, efficiency=value))["efficiency_pct"] == [pytest.approx(value, abs=1e-3)]


@pytest.mark.parametrize("value", [19.99e-3, 20.01e-3])
def test_ripple_near_the_row(tmp_path, value):
    assert measured(written(tmp_path, ripple=value))["ripple_mv"] == [pytest.approx(1e3 * value, abs=1e-4)]


@pytest.mark.parametrize("value", [0.7999, 0.8001])
def test_vout_near_the_row(tmp_path, value):
    """VOUT's ripple takes it past 0.8 V, so the converter has started."""
    assert measured(written(tmp_path, vout=value))["vout_v"] == [pytest.approx(value, abs=1e-5)]


@pytest.mark.parametrize("value", [999.9e-9, 1000.1e-9])
def test_startup_near_the_row(tmp_path, value):
    """A start-up of 1 us needs a record of 40 periods, so that VOUT has settled before the window."""
    found = measured(written(tmp_path, periods=40, startup=value))
    assert found["startup_ns"] == [pytest.approx(1e9 * value, abs=1e-3)]


def test_vout_that_stays_under_the_start_level_gives_no_figure(tmp_path):
    refused(written(tmp_path, vout=0.7995, ripple=0.5e-3), r"VOUT never reaches 0.8 V \(at most 0.7997 V\)")


def scaled(factor):
    def change(columns):
        for name in ("vin", "vout"):
            columns[name] = factor * columns[name]
    return change


def test_start_level_follows_vin(tmp_path):
    """VIN and VOUT 0.9 times the shape's, VIN at 1.62 V: VOUT passes 0.72 V when it passed 0.8 V at 1.8 V, so the
    start-up time and VOUT per VIN stay as they were, while VOUT itself never reaches 0.8 V."""
    found = measured(written(tmp_path, scaled(0.9)))
    assert found["startup_ns"] == [pytest.approx(80.0, abs=1e-3)]
    assert found["vout_per_vin"] == [pytest.approx(0.858 / 1.8, abs=1e-5)]
    assert found["vout_v"] == [pytest.approx(0.9 * 0.858, abs=1e-5)]
    assert 0.9 * (0.858 + 6.6e-3 / 2) < 0.8


@pytest.mark.parametrize("vout, starts", [(0.7995, False), (0.8005, True)])
def test_start_level_at_a_low_vin(tmp_path, vout, starts):
    """At 0.9 times, the top of a 0.5 mV ripple about 0.7995 V lies at 0.7198 V, under the 0.72 V level, and about
    0.8005 V at 0.7207 V, over it."""
    folder = written(tmp_path, scaled(0.9), vout=vout, ripple=0.5e-3)
    if starts:
        assert measured(folder)["vout_per_vin"] == [pytest.approx(vout / 1.8, abs=1e-5)]
    else:
        refused(folder, r"VOUT never reaches 0.72 V \(at most 0.7198 V\)")


def test_late_start_leaves_no_steady_window(tmp_path):
    """With the deck's 35 periods, a start-up past 1 us runs into the window."""
    refused(written(tmp_path, startup=1100e-9), "not in steady state")


# steady state, both ways

@pytest.mark.parametrize("moves", [0.9e-3, -0.9e-3])
def test_vout_drift_inside_the_limit(tmp_path, moves):
    measured(written(tmp_path, vout_moves=moves))


@pytest.mark.parametrize("moves", [1.1e-3, -1.1e-3])
def test_vout_drift_past_the_limit(tmp_path, moves):
    refused(written(tmp_path, vout_moves=moves), "VOUT's mean moves .* not in steady state")


@pytest.mark.parametrize("moves", [0.018, -0.018])
def test_input_drift_inside_the_limit(tmp_path, moves):
    measured(written(tmp_path, input_moves=moves))


@pytest.mark.parametrize("moves", [0.022, -0.022])
def test_input_drift_past_the_limit(tmp_path, moves):
    refused(written(tmp_path, input_moves=moves), "power drawn from VIN moves .* not in steady state")


# refusals

def test_missing_record(tmp_path):
    refused(tmp_path, "is missing")


def test_empty_record(tmp_path):
    (tmp_path / converter_post.RECORD).write_text("")
    refused(tmp_path, "names the columns nothing")


def test_record_cut_in_a_line(tmp_path):
    path = written(tmp_path) / converter_post.RECORD
    path.write_text(path.read_text()[:-40])
    refused(path.parent, "cut short")


def test_record_cut_at_a_line(tmp_path):
    folder = written(tmp_path)
    path = folder / converter_post.RECORD
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:-200]) + "\n")
    refused(folder, "ends .* short of the deck's 35 periods, so it was cut short")


def test_record_without_the_load(tmp_path):
    path = written(tmp_path) / converter_post.RECORD
    lines = path.read_text().split("\n")
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines if line) + "\n")
    refused(path.parent, r"not time v\(clk\)")


def test_garbled_value(tmp_path):
    path = written(tmp_path) / converter_post.RECORD
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    refused(path.parent, "not a number")


def test_value_that_is_not_finite(tmp_path):
    def change(columns):
        columns["vout"][700] = math.nan
    refused(written(tmp_path, change), "not finite")


def test_time_that_goes_back(tmp_path):
    def change(columns):
        columns["time"][800] = columns["time"][798]
    refused(written(tmp_path, change), "goes back")


def test_record_shorter_than_the_window(tmp_path):
    refused(written(tmp_path, periods=14), "less than the window of 15 periods")


def test_vin_that_moves_in_the_window(tmp_path):
    def change(columns):
        columns["vin"] = np.where(columns["time"] > 1500e-9, VIN - 2e-3, columns["vin"])
    refused(written(tmp_path, change), "VIN moves by 2 mV in the window")


def test_vin_that_dips_before_the_window(tmp_path):
    def change(columns):
        dip = (columns["time"] > 300e-9) & (columns["time"] < 310e-9)
        columns["vin"] = np.where(dip, VIN - 0.1, columns["vin"])
    refused(written(tmp_path, change), "VIN is 1.7000 V at 300.100 ns after settling")


def test_vin_that_starts_high(tmp_path):
    def change(columns):
        columns["vin"] = np.full_like(columns["vin"], VIN)
    refused(written(tmp_path, change), "VIN starts at 1.8 V, not from 0 V")


def test_vout_ahead_of_vin(tmp_path):
    def change(columns):
        columns["vout"] = np.where(columns["time"] < 5e-9, 0.85, columns["vout"])
    refused(written(tmp_path, change), "VOUT is at 0.8 V before VIN is applied")


def test_load_that_moves(tmp_path):
    def change(columns):
        columns["load"] = np.where(columns["time"] > 1100e-9, 2 * LOAD, columns["load"])
    refused(written(tmp_path, change), "load current moves")


def test_load_that_is_missing(tmp_path):
    def change(columns):
        columns["load"] = np.zeros_like(columns["load"])
    refused(written(tmp_path, change), "load current is 0 uA")


def test_clock_that_misses_an_edge(tmp_path):
    def change(columns):
        columns["clk"] = np.where((columns["time"] > 1070e-9) & (columns["time"] < 1110e-9), 0, columns["clk"])
    refused(written(tmp_path, change), "CLK rises 14 times in the window")


@pytest.mark.parametrize("shift, refusal", [(2.4e-9, None), (-2.4e-9, None),
                                            (2.6e-9, r"comes 52\.\d+ ns after the one before"),
                                            (-2.6e-9, r"comes 47\.\d+ ns after the one before")])
def test_clock_edge_out_of_step(tmp_path, shift, refusal):
    """CLK from 1070 ns on is moved by shift."""
    def change(columns):
        time = columns["time"]
        columns["clk"] = np.where(time > 1070e-9, np.interp(time - shift, time, columns["clk"]), columns["clk"])
    if refusal is None:
        measured(written(tmp_path, change))
    else:
        refused(written(tmp_path, change), refusal)


def test_no_power_from_vin(tmp_path):
    def change(columns):
        columns["iin"] = -columns["iin"]
    refused(written(tmp_path, change), "power drawn from VIN is -")


# the phase module's answers

def test_phase_module_that_refuses(tmp_path):
    def judge(*arguments):
        raise ValueError("phase1_2 never crosses half of VIN")
    refused(written(tmp_path), "phases: phase1_2 never crosses", judge)


@pytest.mark.parametrize("result", [
    {"dead_time_ns": 0.2, "order_mismatches": 0, "stage_delay_least_ns": 6.1},
    {"dead_time_ns": 0.2, "order_mismatches": 0, "stage_delay_least_ns": 6.1, "stage_delay_most_ns": math.nan},
    {"dead_time_ns": "0.2", "order_mismatches": 0, "stage_delay_least_ns": 6.1, "stage_delay_most_ns": 6.4},
    None,
])
def test_phase_module_answer_that_is_not_four_numbers(tmp_path, result):
    refused(written(tmp_path), "phase figure", lambda *arguments: result)


def test_phase_module_that_cannot_be_imported(tmp_path, monkeypatch):
    # this file imports the module too, so the package's attribute goes as well
    monkeypatch.setitem(sys.modules, "poise_sigma.sizing.phases", None)
    monkeypatch.delattr(sys.modules["poise_sigma.sizing"], "phases")
    with pytest.raises(converter_post.PostError, match="cannot be imported"):
        converter_post.measure(written(tmp_path))


def test_script_without_a_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=environment)
    assert done.returncode == 1 and "no --folder and no SIGNOFF_DIR" in done.stderr


# the runs outside signoff

converter_settings = standins.script("converter_settings")
converter_load = standins.script("converter_load")


@pytest.mark.parametrize("bench, agrees", [(80.79, True), (80.81, False), (79.21, True), (79.19, False)])
def test_settings_agreement_on_efficiency(bench, agrees):
    rows = converter_settings.compare({"efficiency_pct": bench, "ripple_mv": 6.6},
                                      {"efficiency_pct": 80.0, "ripple_mv": 6.6})
    assert dict((row[0], row[4]) for row in rows) == {"efficiency_pct": agrees, "ripple_mv": True}


@pytest.mark.parametrize("fine, agrees", [(6.666, True), (6.667, False), (6.535, True), (6.534, False)])
def test_settings_agreement_on_ripple_either_way(fine, agrees):
    """The difference is taken in percent of the finer run's figure."""
    rows = converter_settings.compare({"efficiency_pct": 80.0, "ripple_mv": 6.6},
                                      {"efficiency_pct": 80.0, "ripple_mv": fine})
    assert dict((row[0], row[4]) for row in rows)["ripple_mv"] == agrees


def test_settings_without_a_figure_fail():
    with pytest.raises(converter_settings.RunError, match="no ripple_mv"):
        converter_settings.compare({"efficiency_pct": 80.0}, {"efficiency_pct": 80.0, "ripple_mv": 6.6})


def reltol_lines(text):
    return re.findall(r"(?mi)^\.options?\s.*\breltol\b.*$", text)


def test_finer_deck_and_another_load():
    """The deck's own reltol line of 1e-4 becomes 1e-5 where it stands."""
    text = converter_settings.deck("tt_27", STANDIN, finer=True, load_ua=50)
    assert "\nset step_limit = 5n\n" in text and "\n.option reltol=1e-05\n.option klu\n" in text
    assert reltol_lines(text) == [".option reltol=1e-05"]
    assert "\nILOAD vout vss PWL(0 0 10n 0 11n 50u)\n" in text
    assert f".include {STANDIN}" in text and ".temp 27" in text
    assert "\n.lib" not in text


def test_deck_without_its_load_fails(tmp_path, monkeypatch):
    deck = tmp_path / "converter.sp"
    deck.write_text(DECK.read_text().replace("11n 100u)", "11n 120u)"))
    monkeypatch.setattr(converter_settings, "DECK", deck)
    with pytest.raises(converter_settings.RunError, match="the 100 uA load once, not 0 times"):
        converter_settings.deck("tt_27", STANDIN, load_ua=50)


def test_unknown_corner_fails():
    with pytest.raises(converter_settings.RunError, match="corner 'tt_30'"):
        converter_settings.deck("tt_30", STANDIN)


def test_run_at_another_load(tmp_path):
    """The stand-in at 50 uA under tt_27's header: half the drop, and the load read from the record."""
    netlist = standins.filled(STANDIN, tmp_path, KNOWN)
    found = converter_settings.run("tt_27", netlist, tmp_path / "run", load_ua=50)
    assert found["load_ua"] == pytest.approx(50, abs=1e-3)
    assert found["vout_v"] == pytest.approx(model(load=50e-6)["vout_v"], abs=0.5e-3)


def test_load_sweep_refuses_a_run_at_another_load(tmp_path, monkeypatch):
    monkeypatch.setattr(converter_load.converter_settings, "run", lambda *arguments, **options: {"load_ua": 100.0})
    with pytest.raises(converter_load.converter_settings.RunError, match="the run at 50 uA records a load of 100 uA"):
        converter_load.sweep(STANDIN, "tt_27", tmp_path, [50], 1)


@pytest.mark.parametrize("configured, own, reltol", [("", "", 1e-3), ('options = "reltol=2e-4 abstol=1e-13"', "", 2e-4),
                                                     ("", ".option reltol=5e-4", 5e-4),
                                                     ('options = "reltol=2e-4"', ".option reltol=5e-4", 2e-4)])
def test_settings_as_signoff_runs_them(tmp_path, monkeypatch, configured, own, reltol):
    """signoff's [spice] options come before the deck's own .option, and ngspice's 1e-3 after both. The deck's own
    line, here in place of its 1e-4 or left out, takes the finer reltol."""
    configuration = tmp_path / "converter.toml"
    configuration.write_text(f"[spice]\n{configured}\n" if configured else "")
    monkeypatch.setattr(converter_settings, "CONFIGURATION", configuration)
    text = DECK.read_text()
    assert reltol_lines(text) == [".option reltol=1e-4"]
    deck = tmp_path / "converter.sp"
    deck.write_text(text.replace(".option reltol=1e-4\n", f"{own}\n" if own else ""))
    monkeypatch.setattr(converter_settings, "DECK", deck)
    assert converter_settings.settings(deck.read_text())[:2] == (50, reltol)
    text = converter_settings.deck("tt_27", STANDIN, finer=True)
    assert reltol_lines(text) == [f".option reltol={reltol / 10:g}"]
    assert ("\n.option abstol=1e-13\n" in text) == ("abstol" in configured)


def test_probes_of_a_flat_netlist_are_written_as_signoff_writes_them(tmp_path):
    hierarchical, flat = tmp_path / "hierarchical.spice", tmp_path / "flat.spice"
    hierarchical.write_text(".subckt converter_stage VIN VOUT VSS PHASE1 PHASE1_B PHASE2_B\n.ends\n")
    flat.write_text(".subckt converter CLK VIN VOUT VSS\nC1 xstage_0_xinput_drive VSS 1f\n.ends\n")
    text = "wrdata r.txt v(vout) v(xdut.xstage_0.xinput.drive) v(xdut.xstage_3.xground.drive)"
    assert converter_settings.flat_probes(text, hierarchical) == text
    assert converter_settings.flat_probes(text, flat) == \
        "wrdata r.txt v(vout) v(xdut.xstage_0_xinput_drive) v(xdut.xstage_3_xground_drive)"
