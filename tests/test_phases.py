"""The phase check on switch gates placed by hand, and the XSPICE model of the phase generator that it holds the
order of the phases to."""

import re
import shutil

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import phases

from standins import ROOT

MODEL = ROOT / "benches" / "converter_phases.sp"
VIN = 1.8
PERIOD = 50e-9
DELAY = 6.25e-9
EDGE = 0.3e-9
CLOCK = 25e-9
ON, OFF = "on", "off"
# Each switch's turns after its stage's clock edges, by hand: phase 1 and phase 2 both start 0.4 ns after their
# edge, so that the stage delays come out exactly, and the least dead time is 0.2 ns.
AFTER_RISE = {("top_out", OFF): 0.1e-9, ("ground", OFF): 0.1e-9, ("input", ON): 0.3e-9, ("bottom_out", ON): 0.4e-9}
AFTER_FALL = {("input", OFF): 0.1e-9, ("bottom_out", OFF): 0.2e-9, ("top_out", ON): 0.4e-9, ("ground", ON): 0.4e-9}
START, STOP = 25e-9, 325e-9
# the model's own gate delays
INVERTER = 0.05e-9
NOR = 0.08e-9


# gates by hand

def clock_edges(periods, delays, inverting):
    """{(period, stage): (rise, fall)} of each stage's clock, clock 0 rising at 25 ns + k T."""
    offsets = np.concatenate([[0], np.cumsum(delays)])
    edges = {}
    for period in range(periods):
        rise = CLOCK + period * PERIOD
        for stage in range(phases.STAGES):
            # a stage's clock is high while clock 0 is, or while it is low, by the number of inverting stages
            flipped = sum(inverting[:stage]) % 2
            begin = rise + flipped * PERIOD / 2 + offsets[stage]
            edges[(period, stage)] = (begin, begin + PERIOD / 2)
    return edges


def gate_edges(periods=7, delays=(DELAY,) * 3, inverting=(True,) * 3):
    """{(period, stage, switch, ON or OFF): time} of every switch's turns."""
    edges = {}
    for (period, stage), (rise, fall) in clock_edges(periods, delays, inverting).items():
        for (switch, turn), delay in AFTER_RISE.items():
            edges[(period, stage, switch, turn)] = rise + delay
        for (switch, turn), delay in AFTER_FALL.items():
            edges[(period, stage, switch, turn)] = fall + delay
    return edges


def waves_of(changes, names, stop):
    """Time and the waves {name: [(moment, level after it)]} that change through an edge of 0.3 ns at each moment."""
    points = {}
    for name in names:
        found = sorted(changes.get(name, []))
        level = VIN - found[0][1] if found else 0.0
        times, values = [0.0], [level]
        for moment, after in found:
            times += [moment - EDGE / 2, moment + EDGE / 2]
            values += [level, after]
            level = after
        times.append(stop)
        values.append(level)
        points[name] = (np.array(times), np.array(values))
    time = np.unique(np.concatenate([times for times, _ in points.values()]))
    return time, {name: np.interp(time, *points[name]) for name in names}


def record(edges, stop=420e-9):
    """Time, VIN and the sixteen gates: the input switch's gate is low while it is on, the others' high."""
    changes = {}
    for (_, stage, switch, turn), moment in edges.items():
        on_high = phases.GATES[switch][1]
        changes.setdefault(f"{switch}_{stage}", []).append((moment, VIN if (turn == ON) == on_high else 0.0))
    time, waves = waves_of(changes, phases.net_names(), stop)
    return time, np.full(time.size, VIN), waves


def control_record(edges, stop=420e-9):
    """Time, VIN and the generator's outputs that the model records, for the same turns of the switches."""
    changes = {}
    for (_, stage, switch, turn), moment in edges.items():
        net, on_high = phases.CONTROLS[switch]
        if switch == "ground":
            assert moment == edges[(_, stage, "top_out", turn)]
            continue
        changes.setdefault(f"{net}_{stage}", []).append((moment, VIN if (turn == ON) == on_high else 0.0))
    time, waves = waves_of(changes, phases.net_names(phases.CONTROLS), stop)
    return time, np.full(time.size, VIN), waves


def judged(edges, start=START, stop=STOP):
    return phases.judge(*record(edges), start, stop)


def test_gates_by_hand_give_their_figures():
    found = judged(gate_edges()).figures()
    assert found["order_mismatches"] == 0
    assert found["dead_time_ns"] == pytest.approx(0.2, abs=1e-6)
    assert found["stage_delay_least_ns"] == pytest.approx(6.25, abs=1e-6)
    assert found["stage_delay_most_ns"] == pytest.approx(6.25, abs=1e-6)


def test_whole_periods_only():
    # The window from 25 to 325 ns holds five whole periods of 50 ns, each starting halfway between stage 3
    # entering phase 1 (69.15 ns) and stage 0 entering phase 1 (75.4 ns).
    found = judged(gate_edges())
    assert len(found.periods) == 5
    assert found.period_ns == pytest.approx(50)
    assert found.periods[0] == pytest.approx(72.275, abs=1e-6)
    assert len(found.gaps) == 5 * 4 * 4 and len(found.delays) == 5 * 6


def test_the_generator_outputs_through_the_model_mapping_give_the_same_figures():
    edges = gate_edges(delays=(6.0e-9, 6.5e-9, 6.25e-9))
    by_controls = phases.figures(*control_record(edges), START, STOP, phases.CONTROLS)
    assert by_controls == judged(edges).figures()
    assert by_controls["stage_delay_least_ns"] == pytest.approx(6.0, abs=1e-6)


# dead time

@pytest.mark.parametrize("gap, sign", [(1e-12, 1), (-1e-12, -1)])
def test_dead_time_just_past_zero_at_the_top_plate(gap, sign):
    # stage 2's input switch turns on just after, or just before, its top_out switch turns off, in one period
    edges = gate_edges()
    edges[(3, 2, "input", ON)] = edges[(3, 2, "top_out", OFF)] + gap
    judgement = judged(edges)
    assert judgement.figures()["dead_time_ns"] == pytest.approx(sign * 0.001, abs=1e-6)
    assert min(judgement.gaps)[2:] == (2, "top", "input")


@pytest.mark.parametrize("gap, sign", [(1e-12, 1), (-1e-12, -1)])
def test_dead_time_just_past_zero_at_the_bottom_plate(gap, sign):
    # stage 1's ground switch turns on just after, or just before, its bottom_out switch turns off
    edges = gate_edges()
    edges[(2, 1, "ground", ON)] = edges[(2, 1, "bottom_out", OFF)] + gap
    judgement = judged(edges)
    assert judgement.figures()["dead_time_ns"] == pytest.approx(sign * 0.001, abs=1e-6)
    assert min(judgement.gaps)[2:] == (1, "bottom", "ground")


def test_overlap_reads_as_negative_dead_time():
    # bottom_out turns on 0.1 ns before ground turns off, so both are on for 0.1 ns
    edges = gate_edges()
    edges[(4, 3, "bottom_out", ON)] = edges[(4, 3, "ground", OFF)] - 0.1e-9
    judgement = judged(edges)
    assert judgement.figures()["dead_time_ns"] == pytest.approx(-0.1, abs=1e-6)
    assert min(judgement.gaps)[2:] == (3, "bottom", "bottom_out")
    assert judgement.figures()["order_mismatches"] == 0


@pytest.mark.parametrize("first, second", [(0.10e-9, 0.12e-9), (0.12e-9, 0.10e-9)])
def test_least_dead_time_of_two_stages_in_either_order(first, second):
    edges = gate_edges()
    for period in range(7):
        for stage, gap in ((1, first), (3, second)):
            edges[(period, stage, "top_out", ON)] = edges[(period, stage, "input", OFF)] + gap
    judgement = judged(edges)
    assert judgement.figures()["dead_time_ns"] == pytest.approx(0.10, abs=1e-6)
    assert min(judgement.gaps)[2:] == (1 if first < second else 3, "top", "top_out")


# stage delays and order

@pytest.mark.parametrize("delays", [(6.0e-9, 6.5e-9, 6.25e-9), (6.5e-9, 6.25e-9, 6.0e-9)])
def test_unequal_stage_delays_in_either_order(delays):
    found = judged(gate_edges(delays=delays)).figures()
    assert found["stage_delay_least_ns"] == pytest.approx(6.0, abs=1e-6)
    assert found["stage_delay_most_ns"] == pytest.approx(6.5, abs=1e-6)
    assert found["order_mismatches"] == 0


@pytest.mark.parametrize("turns", [(("bottom_out", ON),), (("top_out", ON), ("ground", ON))])
def test_one_late_entry_shows_in_the_delays(turns):
    # stage 2 enters phase 1, or phase 2, 0.4 ns late in one period
    edges = gate_edges()
    for switch, turn in turns:
        edges[(2, 2, switch, turn)] += 0.4e-9
    found = judged(edges).figures()
    assert found["stage_delay_most_ns"] == pytest.approx(6.65, abs=1e-6)
    assert found["stage_delay_least_ns"] == pytest.approx(5.85, abs=1e-6)
    assert found["order_mismatches"] == 0


def test_stages_in_step_keep_the_order_but_show_in_the_delays():
    # With the stage delays gone, the inverting stages still enter their phases in the model's order.
    found = judged(gate_edges(delays=(1e-12,) * 3)).figures()
    assert found["order_mismatches"] == 0
    assert found["stage_delay_least_ns"] == pytest.approx(0.001, abs=1e-6)
    assert found["stage_delay_most_ns"] == pytest.approx(0.001, abs=1e-6)


def swap_clock_edges(edges, one, two):
    """Two clock edges swap places, each given as (period, stage, 'rise' or 'fall')."""
    table = {"rise": AFTER_RISE, "fall": AFTER_FALL}
    moments = {}
    for period, stage, which in (one, two):
        (switch, turn), delay = next(iter(table[which].items()))
        moments[(period, stage, which)] = edges[(period, stage, switch, turn)] - delay
    shifts = {one: moments[two] - moments[one], two: moments[one] - moments[two]}
    for (period, stage, which), shift in shifts.items():
        for switch, turn in table[which]:
            edges[(period, stage, switch, turn)] += shift


@pytest.mark.parametrize("swapped", [[3], [2, 4]])
def test_swapped_pair_is_an_order_mismatch(swapped):
    # Stage 1 enters phase 2 in stage 2's turn to enter phase 1, and stage 2 in stage 1's. Stage 1's clock falls
    # 6.25 ns after clock 0 rises, and that fall belongs to the period before in the table of edges.
    edges = gate_edges()
    for period in swapped:
        swap_clock_edges(edges, (period - 1, 1, "fall"), (period, 2, "rise"))
    judgement = judged(edges)
    assert judgement.figures()["order_mismatches"] == len(swapped)
    for sequence in judgement.sequences:
        if sequence != phases.MODEL_SEQUENCE:
            assert sequence[:4] == ((0, 1), (2, 1), (1, 2), (3, 2))


def test_a_stage_that_does_not_invert_is_a_mismatch_in_every_period():
    found = judged(gate_edges(inverting=(True, False, True))).figures()
    assert found["order_mismatches"] == 5


@pytest.mark.parametrize("delay, mismatches", [(8.3e-9, 0), (8.4e-9, 5)])
def test_the_last_entry_just_before_and_just_after_the_first(delay, mismatches):
    # Three stage delays of 8.3 ns put stage 3's entry into phase 1 0.1 ns before stage 0's next; 8.4 ns put it
    # 0.2 ns after, where it starts the period. The window leaves out the first period, which the record starts in.
    judgement = judged(gate_edges(delays=(delay,) * 3), 60e-9, 330e-9)
    assert judgement.figures()["order_mismatches"] == mismatches
    assert len(judgement.periods) == 5


# records that can't be judged

def test_a_missing_gate_fails():
    time, vin, waves = record(gate_edges())
    del waves["bottom_out_2"]
    with pytest.raises(phases.PhaseError, match="misses bottom_out_2"):
        phases.figures(time, vin, waves, START, STOP)


def test_an_unknown_net_fails():
    time, vin, waves = record(gate_edges())
    waves["phase1_0"] = waves["input_0"]
    with pytest.raises(phases.PhaseError, match="unknown nets phase1_0"):
        phases.figures(time, vin, waves, START, STOP)


def test_gates_judged_as_generator_outputs_fail():
    with pytest.raises(phases.PhaseError, match="misses phase1_0, phase2_b_0, phase1_b_0"):
        phases.figures(*record(gate_edges()), START, STOP, phases.CONTROLS)


def test_a_gate_that_never_turns_fails():
    edges = {key: moment for key, moment in gate_edges().items() if key[1:3] != (3, "ground")}
    with pytest.raises(phases.PhaseError, match="ground_3 never turns on or off between"):
        judged(edges)


def test_no_turn_in_the_window_fails():
    with pytest.raises(phases.PhaseError, match="input_0 never turns on or off between 1.000 and 20.000 ns"):
        judged(gate_edges(), 1e-9, 20e-9)


def no_phase_1(edges, period, stage):
    """Stage's bottom_out switch turns on only once its input switch has turned off, in one period."""
    fall = edges[(period, stage, "input", OFF)] - AFTER_FALL[("input", OFF)]
    edges[(period, stage, "bottom_out", ON)] = fall + 1e-9
    edges[(period, stage, "bottom_out", OFF)] = fall + 2e-9


def test_a_stage_that_never_enters_a_phase_fails():
    edges = gate_edges()
    for period in range(7):
        no_phase_1(edges, period, 1)
    with pytest.raises(phases.PhaseError, match="stage 1 never enters phase 1"):
        judged(edges)


def test_a_window_shorter_than_a_period_fails():
    with pytest.raises(phases.PhaseError, match="stage 0 enters phase 1 1 times"):
        judged(gate_edges(), 60e-9, 110e-9)
    with pytest.raises(phases.PhaseError, match="no whole period"):
        judged(gate_edges(), 74e-9, 126e-9)


def test_a_period_without_one_of_its_entries_fails():
    edges = gate_edges()
    no_phase_1(edges, 3, 2)
    with pytest.raises(phases.PhaseError, match="holds 0 entries of stage 2 into phase 1, not one"):
        judged(edges)


def test_a_period_with_a_missing_pulse_fails():
    edges = gate_edges()
    del edges[(3, 2, "top_out", ON)], edges[(4, 2, "top_out", OFF)]
    with pytest.raises(phases.PhaseError, match="holds 0 (turn-ons|turn-offs) of top_out_2, not one"):
        judged(edges)


@pytest.mark.parametrize("name", ["top_out_1", "input_1"])
def test_a_glitch_fails(name):
    # A dip of 1 ns in the gate in phase 2 turns top_out off for a moment, and the input switch on.
    time, vin, waves = record(gate_edges())
    points = gate_edges()[(2, 1, "top_out", ON)] + 5e-9 + np.array([0, EDGE, 1e-9, 1e-9 + EDGE])
    grid = np.unique(np.concatenate([time, points]))
    waves = {key: np.interp(grid, time, wave) for key, wave in waves.items()}
    waves[name] = np.minimum(waves[name], np.interp(grid, points, [VIN, 0, 0, VIN], left=VIN, right=VIN))
    with pytest.raises(phases.PhaseError, match=f"holds 2 (turn-ons|turn-offs) of {name}, not one"):
        phases.figures(grid, VIN, waves, START, STOP)


@pytest.mark.parametrize("shift", [0.99e-9, -0.99e-9])
def test_stage_0_just_inside_the_grid(shift):
    edges = gate_edges()
    for switch in ("input", "bottom_out"):
        edges[(3, 0, switch, ON)] += shift
    assert judged(edges).figures()["order_mismatches"] == 0


@pytest.mark.parametrize("shift", [1.01e-9, -1.01e-9])
def test_stage_0_just_off_the_grid_fails(shift):
    edges = gate_edges()
    for switch in ("input", "bottom_out"):
        edges[(3, 0, switch, ON)] += shift
    with pytest.raises(phases.PhaseError, match=rf"not evenly spaced .* near {175.4 + shift * 1e9:.3f} ns"):
        judged(edges)


def test_a_missing_period_of_stage_0_fails():
    edges = {key: moment for key, moment in gate_edges().items() if key[:2] != (3, 0)}
    with pytest.raises(phases.PhaseError, match="not evenly spaced"):
        judged(edges)


@pytest.mark.parametrize("garble, message", [
    (lambda time, vin, waves: (time, vin, {**waves, "input_1": waves["input_1"][:-1]}), "input_1 has shape"),
    (lambda time, vin, waves: (time, vin, {**waves, "input_1": np.where(time > 100e-9, np.nan, waves["input_1"])}),
     "not finite"),
    (lambda time, vin, waves: (time[::-1], vin, waves), "goes back"),
    (lambda time, vin, waves: (time, np.zeros(time.size), waves), "VIN is not above 0 V"),
    (lambda time, vin, waves: (time, vin[:5], waves), "VIN has shape"),
    (lambda time, vin, waves: (time[:1], vin[:1], {key: wave[:1] for key, wave in waves.items()}), "at least two"),
])
def test_a_garbled_record_fails(garble, message):
    with pytest.raises(phases.PhaseError, match=message):
        phases.figures(*garble(*record(gate_edges())), START, STOP)


@pytest.mark.parametrize("start, stop, message", [(0, 500e-9, "not inside the record"),
                                                  (200e-9, 100e-9, "empty"), (START, np.inf, "not finite")])
def test_a_window_that_is_not_in_the_record_fails(start, stop, message):
    with pytest.raises(phases.PhaseError, match=message):
        judged(gate_edges(), start, stop)


def test_vin_may_be_one_value():
    time, _, waves = record(gate_edges())
    assert phases.figures(time, VIN, waves, START, STOP)["order_mismatches"] == 0


# records by hand, as the bench writes them

def write_record(path, time, vin, waves, columns):
    """A record in wrdata's form, with the gates under the given column names {net: column}."""
    header = ["time", "v(vin)", *columns.values()]
    table = np.column_stack([time, vin, *(waves[net] for net in columns)])
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table)
    path.write_text(" " + " ".join(header) + "\n" + rows + "\n")


@pytest.mark.parametrize("spelling", ["schematic", "extracted"])
def test_a_record_in_either_spelling(tmp_path, capsys, spelling):
    write_record(tmp_path / "record.txt", *record(gate_edges()), phases.gate_columns(spelling))
    assert phases.main([str(tmp_path / "record.txt"), "25", "325"]) == 0
    printed = capsys.readouterr().out
    assert "order_mismatches = 0" in printed and "dead_time_ns = 0.2" in printed


def test_the_two_spellings():
    assert phases.gate_columns("schematic")["top_out_2"] == "v(xdut.xstage_2.xtop_out.drive)"
    assert phases.gate_columns("extracted")["top_out_2"] == "v(xdut.xstage_2_xtop_out_drive)"


@pytest.mark.parametrize("rename, message", [
    ({"input_3": "v(xdut.xstage_3/xinput/drive)"}, "15 of the 16 gates spelled as schematic"),
    ({"input_3": "v(xdut.xstage_3_xinput_drive)"}, "15 of the 16 gates spelled as schematic nets .* and 1 of"),
    ({"input_3": "v(xstage_3.xinput.drive)"}, "15 of the 16 gates"),
])
def test_a_record_with_a_foreign_or_mixed_name_fails(tmp_path, capsys, rename, message):
    columns = phases.gate_columns("schematic") | rename
    write_record(tmp_path / "record.txt", *record(gate_edges()), columns)
    assert phases.main([str(tmp_path / "record.txt"), "25", "325"]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_a_record_without_vin_fails(tmp_path, capsys):
    time, vin, waves = record(gate_edges())
    write_record(tmp_path / "record.txt", time, vin, waves, phases.gate_columns("schematic"))
    path = tmp_path / "record.txt"
    path.write_text(path.read_text().replace("v(vin)", "v(vdd)", 1))
    assert phases.main([str(path), "25", "325"]) == 1
    assert "no column v(vin)" in capsys.readouterr().err


# the XSPICE model

MODEL_NETS = [f"{net}_{stage}" for stage in range(phases.STAGES) for net in ("phase1", "phase1_b", "phase2_b")]


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("converter_phases")
    ngspice.simulate(MODEL.read_text(), folder)
    return folder


def model_record(folder):
    columns = ngspice.read_vectors(folder / "converter_phases_record.txt",
                                   ["v(vin)", *(f"v({name})" for name in MODEL_NETS)])
    return columns[0], columns[1], dict(zip(MODEL_NETS, columns[2:]))


def test_the_model_gives_the_sequence_that_the_check_holds(model_run):
    time, vin, waves = model_record(model_run)
    judgement = phases.judge(time, vin, waves, 20e-9, time[-1], phases.CONTROLS)
    assert len(judgement.periods) == 9
    assert set(judgement.sequences) == {phases.MODEL_SEQUENCE}


def test_the_model_figures(model_run):
    # A stage enters phase 1 two NOR and three inverter delays after its clock rises (PHASE1_B falls), and phase 2
    # two NOR and four inverter delays after it falls (PHASE2_B falls); each stage's clock has the other edge of
    # the one before, so the delays from stage to stage alternate an inverter delay either side of 6.25 ns. The
    # least dead time is PHASE1 rising after PHASE2_B.
    found = phases.figures(*model_record(model_run), 20e-9, 500e-9, phases.CONTROLS)
    assert found == pytest.approx({"dead_time_ns": 1e9 * (NOR + INVERTER), "order_mismatches": 0,
                                   "stage_delay_least_ns": 1e9 * (DELAY - INVERTER),
                                   "stage_delay_most_ns": 1e9 * (DELAY + INVERTER)}, abs=1e-3)


def test_the_gate_delays_by_hand_are_the_models():
    text = MODEL.read_text()
    assert re.search(r"^\.param inverter_delay=50p$", text, re.M)
    assert re.search(r"^\.param nor_delay=80p$", text, re.M)
    assert re.search(r"^\.param stage_delay=6.25n$", text, re.M)


def test_the_model_phases_are_never_unknown(model_run):
    # Every digital phase and stage clock is 0 or 1 from the start, and the analog phases stay at the rails
    # but for their edges.
    text = (model_run / "converter_phases.vcd").read_text()
    declared = re.findall(r"^\$var wire 1 (\S+) (\S+) \$end$", text, re.M)
    assert len(declared) == 16
    changes = re.findall(r"^([01xXzZuU])(\S+)$", text.split("$enddefinitions $end", 1)[1], re.M)
    assert {code for _, code in changes} == {code for code, _ in declared}
    assert {value for value, _ in changes} == {"0", "1"}

    time, vin, waves = model_record(model_run)
    for name, wave in waves.items():
        between = np.flatnonzero((wave > 1e-6) & (wave < VIN - 1e-6))
        level = vin / 2
        above = wave >= level
        index = np.flatnonzero(above[:-1] != above[1:])
        moments = time[index] + (wave[index] - level[index]) / (wave[index] - wave[index + 1]) * (
            time[index + 1] - time[index])
        distance = np.abs(time[between, None] - moments[None, :]).min(axis=1)
        assert distance.max() <= EDGE / 2 * 1.001, name


def test_the_model_stage_delay_is_a_parameter(tmp_path):
    text = MODEL.read_text().replace(".param stage_delay=6.25n", ".param stage_delay=4.5n")
    ngspice.simulate(text, tmp_path)
    found = phases.figures(*model_record(tmp_path), 20e-9, 500e-9, phases.CONTROLS)
    assert found["stage_delay_least_ns"] == pytest.approx(4.5 - 1e9 * INVERTER, abs=1e-3)
    assert found["stage_delay_most_ns"] == pytest.approx(4.5 + 1e9 * INVERTER, abs=1e-3)
    assert found["order_mismatches"] == 0
