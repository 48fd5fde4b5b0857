"""Hand figures of the converter: the output resistance, the ripple, the numpy model of the four stages and the loss
sum, on their own and held against a digest of the bench's run on the extracted netlist at tt_27."""

import math
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import converter, phases

ROOT = Path(__file__).resolve().parent.parent
DIGEST = ROOT / "tests" / "cases" / "converter_tt_27.toml"
LIMITS = ROOT / "signoff" / "converter.limits.toml"
PERIOD = converter.PERIOD
LOAD = converter.LOAD
VIN = converter.VIN
# Switches of 1 mOhm charge a flying capacitor in about 0.01 ps. In the model with a stiff output, 1 Ohm is as
# good (10 ps) and keeps its period map well conditioned.
IDEAL = {role: 1e-3 for role in converter.ROLES}
SMALL = {role: 1.0 for role in converter.ROLES}
TYPICAL = {"input": 700.0, "bottom_out": 550.0, "top_out": 550.0, "ground": 800.0}


def tt_27():
    return {corner.name: corner for corner in ngspice.corners(LIMITS)}["tt_27"]


# output resistance

def test_slow_switching_limit_of_the_plan():
    """312 Ohm for 40 pF at 20 MHz, 31 mV at 100 uA."""
    resistance = converter.slow_switching_resistance(40e-12)
    assert resistance == pytest.approx(312.5, abs=1e-9)
    assert LOAD * resistance == pytest.approx(31.25e-3, abs=1e-12)


def test_no_switch_resistance_gives_the_slow_switching_limit():
    found = converter.output_resistance(1e-3, 1e-3, 10e-12, 25e-9, 25e-9)
    assert found == pytest.approx(converter.slow_switching_resistance(40e-12), rel=1e-12)


@pytest.mark.parametrize("resistance", [100.0, 1250.0, 5000.0])
def test_equal_phases_give_coth(resistance):
    t, flying = 24.8e-9, 10e-12
    found = converter.output_resistance(resistance, resistance, flying, t, t)
    expected = 1 / math.tanh(t / (2 * resistance * flying)) / (4 * 4 * flying * converter.FREQUENCY)
    assert found == pytest.approx(expected, rel=1e-12)


def test_large_switch_resistance_gives_the_fast_switching_limit():
    """Two switches of R / 2 in series in each half period, four stages in parallel: R / 4."""
    found = converter.output_resistance(1e6, 1e6, 10e-12, PERIOD / 2, PERIOD / 2)
    assert found == pytest.approx(1e6 / 4, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1200.0, 1400.0), (1400.0, 1200.0)])
def test_unequal_phases_in_either_order(first, second):
    forward = converter.output_resistance(first, second, 10e-12, 24e-9, 25e-9)
    backward = converter.output_resistance(second, first, 10e-12, 25e-9, 24e-9)
    assert forward == pytest.approx(backward, rel=1e-12)
    low = converter.output_resistance(1200.0, 1200.0, 10e-12, 24.5e-9, 24.5e-9)
    high = converter.output_resistance(1400.0, 1400.0, 10e-12, 24.5e-9, 24.5e-9)
    assert low < forward < high


@pytest.mark.parametrize("arguments", [(0, 1e3, 10e-12, 25e-9, 25e-9), (1e3, -1, 10e-12, 25e-9, 25e-9),
                                       (1e3, 1e3, math.nan, 25e-9, 25e-9), (1e3, 1e3, 10e-12, 25e-9, 26e-9),
                                       (1e3, 1e3, 10e-12, 0, 25e-9)])
def test_unusable_output_resistance_inputs_fail(arguments):
    with pytest.raises(converter.HandError):
        converter.output_resistance(*arguments)


# ripple and the numpy model

def test_ripple_bound_of_the_plan():
    """10.4 mV for 100 uA and 60 pF."""
    assert converter.ripple_bound(LOAD, 60e-12) == pytest.approx(10.42e-3, abs=0.01e-3)


def test_default_delays_change_one_phase_every_eighth_of_a_period():
    """The delay stages invert: stage k's phase 1 starts half a period and one delay after stage k - 1's."""
    model = converter.Stages(IDEAL, 10e-12, 20e-12)
    assert model.events() == pytest.approx(PERIOD / 8 * np.arange(9), abs=1e-15)
    starts = sorted((model.windows()[(stage, "input")][0], stage) for stage in range(converter.STAGES))
    assert [stage for _, stage in starts] == [0, 2, 1, 3]


def test_model_with_ideal_switches_gives_the_ripple_bound():
    found = converter.steady_state(converter.Stages(IDEAL, 10e-12, 20e-12))
    assert found["ripple_v"] == pytest.approx(converter.ripple_bound(LOAD, 60e-12), rel=2e-3)


def test_model_with_stages_a_quarter_period_apart_doubles_the_ripple():
    """Finding C2: they change phase in pairs, every 12.5 ns."""
    model = converter.Stages(IDEAL, 10e-12, 20e-12, delays=(PERIOD / 2 + PERIOD / 4,) * 3)
    found = converter.steady_state(model)
    assert found["ripple_v"] == pytest.approx(2 * converter.ripple_bound(LOAD, 60e-12), rel=2e-3)


def test_switch_resistance_spreads_the_charge():
    ideal = converter.steady_state(converter.Stages(IDEAL, 10e-12, 20e-12))
    typical = converter.steady_state(converter.Stages(TYPICAL, 10e-12, 20e-12))
    assert typical["ripple_v"] < 0.5 * ideal["ripple_v"]


@pytest.mark.parametrize("dead_time", [0.0, 0.5e-9])
@pytest.mark.parametrize("resistance", [SMALL, TYPICAL, {role: 3000.0 for role in converter.ROLES}])
def test_model_drop_against_a_stiff_output_is_the_hand_value(resistance, dead_time):
    """10 nF at VOUT ripples by 0.03 mV."""
    found = converter.steady_state(converter.Stages(resistance, 10e-12, 10e-9, dead_time=dead_time))
    t = PERIOD / 2 - dead_time
    expected = LOAD * converter.output_resistance(resistance["input"] + resistance["bottom_out"],
                                                  resistance["top_out"] + resistance["ground"], 10e-12, t, t)
    assert found["drop_v"] == pytest.approx(expected, rel=2e-3)


def test_model_takes_half_the_load_and_the_plates_from_vin():
    """Each period a bottom plate takes C VOUT from VOUT and a top plate C (VIN - VOUT) from VIN, which it hands to
    VOUT, so VIN supplies half of the load and of both. Every plate has NODE besides."""
    bottom, top = 0.11e-12, 0.03e-12
    found = converter.steady_state(converter.Stages(TYPICAL, 10e-12, 20e-12, bottom_plate=bottom, top_plate=top))
    vout = found["vout_v"]
    plates = converter.STAGES * (bottom * vout + top * (VIN - vout) + converter.NODE * VIN) * converter.FREQUENCY
    assert found["input_a"] == pytest.approx((LOAD + plates) / 2, rel=2e-3)


def test_switch_times_give_the_same_model_as_the_clocks():
    clocks = converter.Stages(TYPICAL, 10e-12, 20e-12, dead_time=0.4e-9, delays=(31e-9, 32e-9, 31.5e-9),
                              fall_delays=(31.5e-9, 31e-9, 32e-9))
    switches = converter.Stages(TYPICAL, 10e-12, 20e-12, switches=clocks.windows())
    first, second = converter.steady_state(clocks), converter.steady_state(switches)
    for name in ("vout_v", "ripple_v", "input_a"):
        assert second[name] == pytest.approx(first[name], rel=1e-9)


def test_switch_that_turns_on_late_moves_the_model():
    """The input switch of stage 1 turning on 2 ns late shortens its phase 1, so VOUT falls."""
    clocks = converter.Stages(TYPICAL, 10e-12, 20e-12, dead_time=0.4e-9)
    windows = clocks.windows()
    on, off = windows[(1, "input")]
    late = converter.Stages(TYPICAL, 10e-12, 20e-12, switches=windows | {(1, "input"): (on + 2e-9, off)})
    assert converter.steady_state(late)["vout_v"] < converter.steady_state(clocks)["vout_v"] - 0.1e-3


def even_switches():
    return converter.Stages(TYPICAL, 10e-12, 20e-12, dead_time=0.4e-9).windows()


@pytest.mark.parametrize("change", [dict(resistance={"input": 1.0}), dict(flying=0.0), dict(output=-1e-12),
                                    dict(load=math.nan), dict(dead_time=25e-9), dict(delays=(6e-9, 6e-9)),
                                    dict(fall_delays=(6e-9, -1e-9, 6e-9)), dict(top_plate=-1e-15),
                                    dict(delays=(9e-9,) * 3, fall_delays=(0.5e-9,) * 3)])
def test_unusable_model_fails(change):
    parts = dict(resistance=TYPICAL, flying=10e-12, output=20e-12) | change
    with pytest.raises(converter.HandError):
        converter.steady_state(converter.Stages(**parts))


@pytest.mark.parametrize("change, message", [
    (lambda windows: windows.pop((2, "ground")), r"misses \[\(2, 'ground'\)\]"),
    (lambda windows: windows.update({(0, "input"): (1e-9, math.nan)}), "two finite times"),
    (lambda windows: windows.update({(0, "input"): (1e-9, 1e-9 + PERIOD)}), "at the same moment"),
])
def test_unusable_switch_times_fail(change, message):
    windows = even_switches()
    change(windows)
    with pytest.raises(converter.HandError, match=message):
        converter.steady_state(converter.Stages(TYPICAL, 10e-12, 20e-12, switches=windows))


@pytest.mark.parametrize("first, second, plate", [("input", "top_out", "top"), ("top_out", "input", "top"),
                                                  ("bottom_out", "ground", "bottom"),
                                                  ("ground", "bottom_out", "bottom")])
def test_two_switches_on_one_plate_fail_in_either_order(first, second, plate):
    """The first turns off 0.5 ns after the second turns on."""
    windows = even_switches()
    on, _ = windows[(3, second)]
    windows[(3, first)] = (windows[(3, first)][0], on + 0.5e-9)
    with pytest.raises(converter.HandError, match=f"stage 3 are on together for 0.500 ns, which shorts its {plate}"):
        converter.steady_state(converter.Stages(TYPICAL, 10e-12, 20e-12, switches=windows))


def test_switches_that_meet_on_a_plate_pass():
    windows = even_switches()
    windows[(3, "input")] = (windows[(3, "input")][0], windows[(3, "top_out")][0])
    converter.steady_state(converter.Stages(TYPICAL, 10e-12, 20e-12, switches=windows))


@pytest.mark.parametrize("shift", [0.0, 20e-9, 45e-9])
def test_phase_lengths_across_the_period_start(shift):
    """Phase 1 is on from 1 to 23 ns and from 1.5 to 24 ns, so 21.5 ns; phase 2 from 25.5 and 26 to 49 and 49.5
    ns, so 23 ns; the same when every time is moved, so that some windows run past the period's end."""
    times = {"input": (1e-9, 23e-9), "bottom_out": (1.5e-9, 24e-9), "top_out": (25.5e-9, 49e-9),
             "ground": (26e-9, 49.5e-9)}
    switches = {(stage, role): ((on + shift) % PERIOD, (off + shift) % PERIOD)
                for stage in range(converter.STAGES) for role, (on, off) in times.items()}
    assert converter.phase_lengths(switches) == pytest.approx((21.5e-9, 23e-9), abs=1e-15)


def test_capacitances_at_tt_27():
    flying, output = converter.capacitances("tt_27")
    assert flying == pytest.approx(16 * 0.623e-12, rel=2e-3)
    assert output == pytest.approx(2 * flying, rel=1e-12)


def test_unknown_corner_fails():
    with pytest.raises(converter.HandError, match="no MiM unit at corner 'tt_30'"):
        converter.capacitances("tt_30")


# switch timing of a record written here

EDGE = 0.2e-9


def gate_waves(windows, stop):
    """Time and the sixteen gates {net: wave} of switches that turn on and off at the windows' times in every
    period, each turn a straight edge of EDGE centred on its time. The samples fall on every edge's ends."""
    corners = [np.arange(0, stop, 1e-9), [stop]]
    for on, off in windows.values():
        for moment in (on, off):
            centres = moment + PERIOD * np.arange(-1, stop / PERIOD + 1)
            corners += [centres - EDGE / 2, centres + EDGE / 2]
    time = np.unique(np.concatenate(corners))
    time = time[(time >= 0) & (time <= stop)]
    waves = {}
    for (stage, role), (on, off) in windows.items():
        length = (off - on) % PERIOD
        into = (time - on + EDGE / 2) % PERIOD
        high = np.clip(np.minimum(into / EDGE, (length + EDGE - into) / EDGE), 0, 1)
        _, on_high = phases.GATES[role]
        waves[f"{role}_{stage}"] = VIN * (high if on_high else 1 - high)
    return time, waves


def uneven_windows():
    """The switches of a delay line with unequal rise and fall delays and a dead time of 0.3 ns, in which each
    phase's second switch turns on 0.1 ns after its first."""
    model = converter.Stages(TYPICAL, 10e-12, 20e-12, dead_time=0.3e-9, delays=(31e-9, 32e-9, 31.5e-9),
                             fall_delays=(31.5e-9, 31e-9, 32e-9))
    windows = model.windows()
    for stage in range(converter.STAGES):
        for role in ("bottom_out", "ground"):
            on, off = windows[(stage, role)]
            windows[(stage, role)] = (on + 0.1e-9, off)
    return windows


def within_period(found, expected):
    """How far each time lies from the one expected, across the period's start."""
    return tuple((first - second + PERIOD / 2) % PERIOD - PERIOD / 2 for first, second in zip(found, expected))


def test_switch_times_of_a_record_written_here():
    windows = uneven_windows()
    time, waves = gate_waves(windows, 600e-9)
    turns = converter.gate_turns(time, np.full_like(time, VIN), waves, 140e-9, 590e-9)
    assert all(len(ons) == len(offs) >= 8 for ons, offs in turns.values())
    found = converter.switch_times(turns)
    for key, (on, off) in windows.items():
        assert within_period(found[key], (on, off)) == pytest.approx((0, 0), abs=1e-13), key


def test_record_with_a_missing_pulse_fails():
    """Stage 2's ground switch stays off through one period."""
    windows = uneven_windows()
    time, waves = gate_waves(windows, 600e-9)
    on, off = windows[(2, "ground")]
    gap = (time > 300e-9 + on - 1e-9) & (time < 300e-9 + on + (off - on) % PERIOD + 1e-9)
    waves["ground_2"] = np.where(gap, 0.0, waves["ground_2"])
    with pytest.raises(converter.HandError, match="phases: the period from .* holds 0 turn-ons of ground_2"):
        converter.gate_turns(time, np.full_like(time, VIN), waves, 140e-9, 590e-9)


def test_record_without_edges_fails():
    time = np.arange(0, 500e-9, 0.1e-9)
    waves = {name: np.zeros_like(time) for name in phases.net_names()}
    with pytest.raises(converter.HandError, match="phases: .* never turns on or off"):
        converter.gate_turns(time, np.full_like(time, VIN), waves, 100e-9, 450e-9)


def turns_of(windows, periods=6):
    return {key: (on + PERIOD * np.arange(periods), off + PERIOD * np.arange(periods))
            for key, (on, off) in windows.items()}


def test_switch_times_around_the_period_start():
    """Turns on either side of a period's start average to the start, not to half a period."""
    turns = turns_of(even_switches())
    turns[(0, "input")] = (PERIOD * np.arange(1, 7) + np.array([-1, 1, -1, 1, -1, 1]) * 0.1e-9, turns[(0, "input")][1])
    found = converter.switch_times(turns)
    assert within_period(found[(0, "input")], (0.0,)) == pytest.approx((0,), abs=1e-15)


@pytest.mark.parametrize("astray, fails", [(0.9e-9, False), (-0.9e-9, False), (1.1e-9, True), (-1.1e-9, True)])
def test_turn_astray_of_its_mean(astray, fails):
    """Within 2 % of the period, 1 ns, of its mean time, either way."""
    turns = turns_of(even_switches())
    ons, offs = turns[(1, "ground")]
    offs = offs.copy()
    offs[3] += astray * 6 / 5
    turns[(1, "ground")] = (ons, offs)
    if fails:
        with pytest.raises(converter.HandError, match=r"switch \(1, 'ground'\) turns off at .* from its mean"):
            converter.switch_times(turns)
    else:
        converter.switch_times(turns)


@pytest.mark.parametrize("change, message", [
    (lambda turns: turns.pop((3, "top_out")), r"miss \[\(3, 'top_out'\)\]"),
    (lambda turns: turns.update({(0, "ground"): (turns[(0, "ground")][0], np.array([]))}), "turns off"),
    (lambda turns: turns.update({(0, "ground"): (turns[(0, "ground")][0][:-1], turns[(0, "ground")][1])}),
     "turns on 5 times and off 6 times"),
])
def test_unusable_turns_fail(change, message):
    turns = turns_of(even_switches())
    change(turns)
    with pytest.raises(converter.HandError, match=message):
        converter.switch_times(turns)


# wiring of an extracted netlist written here

def netlist(lines):
    """A converter subcircuit holding the lines, after a capacitor from each stage's plates to VSS."""
    plates = [f"Cplate_{stage}_{plate} xstage_{stage}_flying_{plate} VSS 1e-15"
              for stage in range(converter.STAGES) for plate in ("top", "bottom")]
    return "\n".join([".subckt converter CLK VIN VOUT VSS", "X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=17.5 w=17.5",
                      *plates, *lines, ".ends converter", ""])


def test_wiring_by_net():
    """Quiet to quiet costs nothing, a stage's own two plates move together, and each end on a logic net counts."""
    found = converter.wiring_capacitance(netlist([
        "C1 VIN VSS 100f", "C2 VOUT bias_n 50f", "C3 CLK VSS 7f",
        "C4 xstage_0_flying_top xstage_0_flying_bottom 40f",
        "C5 xstage_1_flying_top xstage_2_flying_bottom 4e-15",
        "C6 phase1_0 VSS 2.5f", "C7 phase1_0 clock_1 3f", "C8 CLK clock_0 0.5f", "C9 bias_p xphases_0_slow 0.25f",
        "C10 xstage_3_flying_bottom xstage_3_xground_drive 1f",
    ]))
    assert found["top_plate"] == pytest.approx((4 + 4) * 1e-15 / 4, rel=1e-12)
    assert found["bottom_plate"] == pytest.approx((4 + 4 + 1) * 1e-15 / 4, rel=1e-12)
    assert found["logic"] == pytest.approx((2.5 + 6 + 0.5 + 0.25 + 1) * 1e-15, rel=1e-12)


@pytest.mark.parametrize("lines, message", [
    (["C1 phase1_0 VSS 2.5x"], "not 'name net net value'"),
    (["C1 phase1_0 VSS"], "not 'name net net value'"),
    (["C1 phase1_0 VSS -1f"], "not 'name net net value'"),
])
def test_garbled_capacitor_fails(lines, message):
    with pytest.raises(converter.HandError, match=message):
        converter.wiring_capacitance(netlist(lines))


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in netlist([]).split("\n") if not line.startswith("C"))
    with pytest.raises(converter.HandError, match="holds no capacitor, so its wiring was not extracted"):
        converter.wiring_capacitance(text)


def test_netlist_without_a_stage_plate_fails():
    text = netlist([]).replace("xstage_2_flying_top", "xstage_2_flying_upper")
    with pytest.raises(converter.HandError, match="no capacitor on the flying plates xstage_2_flying_top"):
        converter.wiring_capacitance(text)


def test_netlist_without_the_converter_fails():
    with pytest.raises(converter.HandError, match="no subcircuit converter"):
        converter.wiring_capacitance(netlist([]).replace(".subckt converter ", ".subckt converter_top "))


# losses

def test_loss_sum():
    rows = converter.losses(0.85, bottom_plate=0.09e-12, top_plate=0.03e-12, logic=1.2e-12, drive_a=2e-6,
                            switching_a=5e-6, bias_a=1e-6)
    watts = dict(rows)
    assert watts["conduction"] == pytest.approx(5e-6, rel=1e-12)
    assert watts["bottom plates"] == pytest.approx(4 * 0.09e-12 * 0.85 * 20e6 * 0.9, rel=1e-12)
    assert watts["top plates"] == pytest.approx(4 * 0.03e-12 * 0.95 * 20e6 * 0.9, rel=1e-12)
    assert watts["logic wiring"] == pytest.approx(1.2e-12 * 1.8 * 20e6 * 1.8, rel=1e-12)
    assert watts["gate drive"] + watts["generator switching"] + watts["generator bias"] == pytest.approx(14.4e-6)
    output = 0.85 * LOAD
    assert converter.efficiency(0.85, rows) == pytest.approx(100 * output / (output + sum(watts.values())))
    table = converter.loss_table(0.85, rows)
    assert "logic wiring" in table and f"efficiency {converter.efficiency(0.85, rows):.2f} %" in table


@pytest.mark.parametrize("change", [dict(vout=0.95), dict(vout=0.0), dict(drive_a=math.nan), dict(bias_a=-1e-6),
                                    dict(bottom_plate=math.inf), dict(top_plate=-1e-15), dict(logic=math.nan)])
def test_unusable_loss_inputs_fail(change):
    with pytest.raises(converter.HandError):
        converter.losses(**(dict(vout=0.85) | change))


# digest of a run written here

def write_run(folder, stop=800e-9):
    """A record of the gates and VIN, its netlist and its figures, in the folder."""
    time, waves = gate_waves(uneven_windows(), stop)
    columns = phases.gate_columns("extracted")
    names = ["v(vin)", *columns.values()]
    table = np.column_stack([time, np.full_like(time, VIN), *(waves[net] for net in columns)])
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(netlist(["C1 phase1_0 VSS 2.5f"]))
    (folder / "post.log").write_text("vout_v = 0.85422\nripple_mv = 5.8124\n")
    return [str(folder / name) for name in ("record.txt", "cells.spice", "post.log")]


def test_digest_of_a_run_written_here(tmp_path):
    text = converter.digest(*write_run(tmp_path), "a run written here")
    assert text.startswith("# a run written here\n")
    (tmp_path / "digest.toml").write_text(text)
    found = converter.read_digest(tmp_path / "digest.toml")
    assert found["figures"] == {"vout_v": 0.85422, "ripple_mv": 5.8124}
    assert found["window"] == pytest.approx((50e-9, 800e-9), abs=1e-15)
    assert found["wiring"]["logic"] == pytest.approx(2.5e-15, rel=1e-6)
    times = converter.switch_times(found["turns"])
    for key, (on, off) in uneven_windows().items():
        assert within_period(times[key], (on, off)) == pytest.approx((0, 0), abs=1e-13), key


def test_digest_command(tmp_path, capsys):
    assert converter.main([*write_run(tmp_path), "a run written here"]) == 0
    assert capsys.readouterr().out.startswith("# a run written here\n")
    assert converter.main([*write_run(tmp_path)]) == 2
    record, cells, _ = write_run(tmp_path)
    assert converter.main([record, cells, str(tmp_path / "missing.log"), "a run"]) == 1
    assert "missing.log" in capsys.readouterr().err


def test_digest_of_a_record_without_vin_fails(tmp_path):
    record, cells, figures = write_run(tmp_path)
    Path(record).write_text(Path(record).read_text().replace("v(vin)", "v(vdd)", 1))
    with pytest.raises(converter.HandError, match="has no column v\\(vin\\)"):
        converter.digest(record, cells, figures, "a run")


def test_digest_without_a_section_fails(tmp_path):
    text = converter.digest(*write_run(tmp_path), "a run")
    (tmp_path / "digest.toml").write_text(text.replace("[wiring]", "[wires]"))
    with pytest.raises(converter.HandError, match="is not a whole digest: KeyError 'wiring'"):
        converter.read_digest(tmp_path / "digest.toml")


# the bench at tt_27

# The bench's figures are held to the hand figures within these fractions, each of which catches a factor of 2
# either way. The drop rests on the schematic's R_on taken at one operating point with 10 mV across each switch,
# and the coth form leaves out the plates, which the model holds; it read 3.1 % under the bench and the model 0.8 %,
# so 10 % is kept. Twice or half the switches' R_on moves the drop by a factor of 1.7 or 0.8.
DROP_TOLERANCE = 0.10
# The model leaves out the switches' charge injection and their gates' coupling into VOUT. It read 10 % over the
# bench, whose own ripple moved by 0.05 % at a step limit of 5 ns and reltol 1e-5, so 20 % is kept.
RIPPLE_TOLERANCE = 0.20
# The loss sum takes the drive and the generator from the schematic without its capacitors and the wiring from a count
# of the extracted capacitors. It leaves out the devices' junction capacitance, which only the extraction has: the
# bench's deck run for 610 ns on the extracted netlist drew 0.9 uA less from VIN with its junction areas taken out. The
# sum read 4.8 % under the bench and the efficiency 1.2 points over it. 15 % catches a factor of 2 in the sum and in the
# logic wiring, which is 74 % of it, and 2 points of efficiency a factor of 2 in the sum.
LOSS_TOLERANCE = 0.15
EFFICIENCY_TOLERANCE_PCT = 2.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The digest of the bench's run, and the hand inputs at tt_27: the schematic's R_on and drive currents from
    ngspice runs at the run's VOUT, and the switch times of its window."""
    found = converter.read_digest(DIGEST)
    vout = found["figures"]["vout_v"]
    scratch = tmp_path_factory.mktemp("hand")
    found["resistance"] = converter.switch_resistances(tt_27().header(), scratch / "ron", vout=vout)
    found["currents"] = converter.drive_currents(tt_27().header(), scratch / "drive", vout=vout)
    found["switches"] = converter.switch_times(found["turns"])
    return found


def hand_drop(bench):
    resistance, flying = bench["resistance"], converter.capacitances("tt_27")[0]
    phase1, phase2 = converter.phase_lengths(bench["switches"])
    return LOAD * converter.output_resistance(resistance["input"] + resistance["bottom_out"],
                                              resistance["top_out"] + resistance["ground"], flying, phase1, phase2)


def bench_drop(bench):
    return VIN / 2 - bench["figures"]["vout_v"]


def model(bench, **changes):
    flying, output = converter.capacitances("tt_27")
    wiring = bench["wiring"]
    parts = dict(switches=bench["switches"], bottom_plate=wiring["bottom_plate"], top_plate=wiring["top_plate"])
    return converter.steady_state(converter.Stages(bench["resistance"], flying, output, **(parts | changes)))


def test_bench_drop_against_the_hand_output_resistance(bench):
    assert bench_drop(bench) == pytest.approx(hand_drop(bench), rel=DROP_TOLERANCE)
    # the switches add to the slow-switching limit
    flying = converter.capacitances("tt_27")[0]
    assert bench_drop(bench) > LOAD * converter.slow_switching_resistance(converter.STAGES * flying)


def test_bench_ripple_under_the_slow_switching_bound(bench):
    flying, output = converter.capacitances("tt_27")
    bound = converter.ripple_bound(LOAD, output + converter.STAGES * flying)
    assert 1e-3 * bench["figures"]["ripple_mv"] < bound


def test_bench_ripple_and_drop_against_the_model(bench):
    found = model(bench)
    assert bench["figures"]["ripple_mv"] == pytest.approx(1e3 * found["ripple_v"], rel=RIPPLE_TOLERANCE)
    assert bench_drop(bench) == pytest.approx(found["drop_v"], rel=DROP_TOLERANCE)


def phase1_start(switches, stage):
    """When both of the stage's phase-1 switches are on: the later of their turn-on times."""
    first, second = (switches[(stage, role)][0] for role in converter.PHASE_SWITCHES[1])
    return second if (second - first) % PERIOD < PERIOD / 2 else first


def evenly_spaced(switches):
    """The switch times with each stage moved so that its phase 1 starts 0, 5, 2 and 7 eighths of a period (stages
    0 to 3, whose delay stages invert) after stage 0's, each switch keeping its time within its stage."""
    origin = phase1_start(switches, 0)
    moved = {}
    for stage, eighths in enumerate((0, 5, 2, 7)):
        shift = origin + eighths * PERIOD / 8 - phase1_start(switches, stage)
        for role in converter.ROLES:
            on, off = switches[(stage, role)]
            moved[(stage, role)] = ((on + shift) % PERIOD, (off + shift) % PERIOD)
    return moved


@pytest.mark.xfail(strict=True, reason="the stages moved onto an even eighth-period grid give 5.51 mV of ripple, "
                   "against 5.81 mV on the bench and 6.39 mV in the model at the bench's own switch times (stage "
                   "delays 6.30 to 7.00 ns): the uneven spacing adds 16 % in the model, not the 25 % asked here")
def test_model_with_even_stages_gives_less_ripple_than_the_bench(bench):
    """The delay line's unequal delays space the phase changes unevenly, so the ripple is larger than with the
    stages an eighth of a period apart."""
    even = model(bench, switches=evenly_spaced(bench["switches"]))
    assert 1e3 * even["ripple_v"] < 0.8 * bench["figures"]["ripple_mv"]


def test_evenly_spaced_stages():
    """The record's switch times moved onto the grid give the default clocks' phase starts."""
    moved = evenly_spaced(uneven_windows())
    starts = [phase1_start(moved, stage) for stage in range(converter.STAGES)]
    assert within_period(starts, [starts[0] + eighths * PERIOD / 8 for eighths in (0, 5, 2, 7)]) == \
        pytest.approx((0,) * 4, abs=1e-15)
    assert within_period(moved[(1, "ground")], [moved[(1, "ground")][0], moved[(1, "ground")][0]
                                                + (uneven_windows()[(1, "ground")][1]
                                                   - uneven_windows()[(1, "ground")][0])]) == \
        pytest.approx((0, 0), abs=1e-15)


def hand_losses(bench):
    currents, wiring = bench["currents"], bench["wiring"]
    vout = VIN / 2 - hand_drop(bench)
    rows = converter.losses(vout, bottom_plate=wiring["bottom_plate"], top_plate=wiring["top_plate"],
                            logic=wiring["logic"], drive_a=currents["drive_a"],
                            switching_a=currents["generator_a"] - currents["bias_a"], bias_a=currents["bias_a"])
    return vout, rows


def test_bench_efficiency_against_the_hand_sum(bench):
    vout, rows = hand_losses(bench)
    print(converter.loss_table(vout, rows))
    figures = bench["figures"]
    bench_loss = figures["input_uw"] - figures["output_uw"]
    assert 1e6 * sum(watts for _, watts in rows) == pytest.approx(bench_loss, rel=LOSS_TOLERANCE)
    assert converter.efficiency(vout, rows) == pytest.approx(figures["efficiency_pct"], abs=EFFICIENCY_TOLERANCE_PCT)


def test_op_run_keeps_10_mv_across_each_switch_between_the_rails():
    found = converter.terminals(1.8, 0.858)
    assert found["input"] == pytest.approx((1.8, 1.79)) and found["ground"] == pytest.approx((0.01, 0.0))
    assert found["top_out"] == pytest.approx((0.863, 0.853)) and found["bottom_out"] == found["top_out"]


def test_switches_are_on_at_their_operating_points(bench):
    """Each on-resistance lies between a tenth and ten times the typical stand-in's."""
    for role, value in bench["resistance"].items():
        assert 0.1 * TYPICAL[role] < value < 10 * TYPICAL[role], role


def test_drive_run_against_a_netlist_without_the_stage_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(converter.NETLIST.read_text().replace(".subckt converter_stage", ".subckt converter_stage_x"))
    with pytest.raises(converter.HandError, match="no subcircuit converter_stage"):
        converter.drive_currents(tt_27().header(), tmp_path / "drive", broken)


def test_digest_names_its_run_and_holds_no_waveform():
    text = DIGEST.read_text()
    first = text.split("\n", 1)[0]
    assert first.startswith("# ") and "signoff sim signoff/converter.toml converter --corner tt_27" in first
    assert "commit" in first and "extracted" in first
    assert len(text) < 16_000
