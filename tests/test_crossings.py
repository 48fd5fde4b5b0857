"""The crossing study's corners, its reading of signoff's values and the tables it writes."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("crossings", ROOT / "study" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)

HEADER = "row,where,value,unit,netlist\n"
AT_MOST = crossings.Row("resolve", "comparator.resolve_ns", None, 10.0, False, "ns")
AT_LEAST = crossings.Row("vout_per_vin", "converter.vout_per_vin", 0.44445, None, False, "")


def corner_file(tmp_path, process):
    path = tmp_path / "corners.toml"
    path.write_text(f"[[corner]]\nname = 'x'\nprocess = '{process}'\nvdd = 1.62\ntemp = -40\n")
    return path


def values_file(tmp_path, text):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


# corners

def test_the_study_corners_are_the_plan_crossings():
    found = crossings.crossings()
    assert tuple(found) == crossings.ALL
    assert (found["ss_m40_1v62"].vdd, found["ss_m40_1v62"].temperature) == (1.62, -40)
    assert (found["ff_m40_1v98"].vdd, found["ff_m40_1v98"].res) == (1.98, "low")
    assert (found["ss_125_passives_low"].process, found["ss_125_passives_low"].cap) == ("ss", "low")
    assert (found["ff_m40_passives_high"].process, found["ff_m40_passives_high"].res) == ("ff", "high")
    assert {found["sf_27"].process, found["fs_27"].process} == {"sf", "fs"}


def test_a_skew_crossing_is_read(tmp_path):
    assert crossings.crossings(corner_file(tmp_path, "sf"))["x"].process == "sf"


def test_a_process_the_kit_has_no_model_for_fails(tmp_path):
    with pytest.raises(crossings.StudyError, match="nokit"):
        crossings.crossings(corner_file(tmp_path, "nokit"))


def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(crossings.StudyError):
        crossings.crossings(tmp_path / "none.toml")


def test_every_step_runs_at_known_crossings():
    known = crossings.crossings()
    for step in crossings.PLAN:
        assert set(step.corners) <= set(known)
        assert "--samples" in step.command() and step.command()[2] == step.config


# configuration

def test_the_study_configurations_hold_the_signed_rows():
    modulator = crossings.rows("study/modulator.toml")
    assert {"comparator_resolve_ns", "supply_current_ua", "feedback_delay_ns", "gain_error_pct", "sndr_db"} \
        <= set(modulator)
    assert "gain_error_mismatch_pct" not in modulator
    converter = crossings.rows("study/converter.toml")
    assert converter["vout_v"].low == 0.8 and converter["vout_per_vin"].low * 1.8 >= 0.8
    assert converter["startup_ns"].high == 1000 and converter["efficiency_pct"].stretch


def test_an_include_of_itself_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "a.toml").write_text('include = "a.toml"\n')
    with pytest.raises(crossings.StudyError, match="includes itself"):
        crossings.configuration("a.toml")


# values

def test_values_keep_every_value_of_a_corner(tmp_path):
    folder = values_file(tmp_path, HEADER + "resolve,a,54.9,ns,layout\nresolve,a,9.2,ns,layout\n"
                                            "resolve,b,5.7,ns,layout\n")
    assert crossings.values(folder) == {"resolve": {"a": [54.9, 9.2], "b": [5.7]}}


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("", "empty"),
    ("row,corner,value,unit,netlist\n", "does not begin"),
    (HEADER + "resolve,a,fast,ns,layout\n", "not a number"),
    (HEADER + "resolve,a,nan,ns,layout\n", "not finite"),
    (HEADER + "resolve,a,5.7,ns\n", "4 fields"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, match):
    folder = tmp_path / "run" if text is None else values_file(tmp_path, text)
    with pytest.raises(crossings.StudyError, match=match):
        crossings.values(folder)


# judgement

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_greatest(order):
    found = dict(list({"a": [3.0, 9.2], "b": [54.9, 2.0], "c": [5.7]}.items())[::order])
    assert crossings.worst(AT_MOST, found) == ("b", 54.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_least(order):
    found = dict(list({"a": [0.47, 0.45], "b": [0.48], "c": [0.46]}.items())[::order])
    assert crossings.worst(AT_LEAST, found) == ("a", 0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_within_a_corner_in_both_orders(order):
    assert crossings.least_inside(AT_MOST, [9.2, 54.9][::order]) == 54.9
    assert crossings.least_inside(AT_LEAST, [0.45, 0.47][::order]) == 0.45


@pytest.mark.parametrize("row, value, word", [
    (AT_MOST, 10.0, "met"), (AT_MOST, 10.001, "missed"),
    (AT_LEAST, 0.44445, "met"), (AT_LEAST, 0.44444, "missed"),
])
def test_verdict_at_the_limit(row, value, word):
    assert crossings.verdict(row, {"a": [value]}, ["a"]) == word


def test_a_crossing_without_a_figure_is_a_miss():
    assert crossings.verdict(AT_MOST, {"a": [5.0]}, ["a", "b"]) == "missed; no figure at b"


def test_a_stretch_row_says_so():
    row = crossings.Row("ripple_mv", "converter.ripple_mv", None, 20.0, True, "mV")
    assert crossings.verdict(row, {"a": [25.0]}, ["a"]) == "stretch row, missed"


def test_both_limits_take_the_nearer():
    row = crossings.Row("both", "bench.both", 0.0, 10.0, False, "")
    assert row.margin(1.0) == 1.0 and row.margin(9.5) == 0.5
    assert crossings.worst(row, {"a": [1.0], "b": [9.5]}) == ("b", 9.5)


# tables

def step_and_results(tmp_path):
    step = crossings.Step("comparator", "study/modulator.toml", "comparator", ("ss_m40_1v62", "sf_27"))
    results = {step: [(AT_MOST, {"ss_m40_1v62": [54.9, 9.2], "sf_27": [3.9]})]}
    return step, results


def test_the_table_shows_each_crossing_and_the_worst(tmp_path):
    step, results = step_and_results(tmp_path)
    text = crossings.table("comparator", [step], results, {step: "abc1234"})
    assert "     - 54.9 (ss_m40_1v62)" in text and "     - missed" in text
    assert "     - at most 10 ns" in text and "     - 3.9" in text
    assert "- ``signoff sim study/modulator.toml comparator" in text and "`` at commit abc1234\n" in text


def test_a_row_judged_otherwise_is_shown_without_a_verdict(tmp_path):
    step = crossings.Step("converter", "study/converter.toml", "converter", ("ss_m40_1v62",))
    row = crossings.Row("vout_v", "converter.vout_v", 0.8, None, False, "V")
    text = crossings.table("converter", [step], {step: [(row, {"ss_m40_1v62": [0.78]})]}, {step: "abc1234"})
    assert "judged as vout_per_vin at the crossings" in text and "missed" not in text


def test_the_table_goes_between_its_markers(tmp_path):
    begin, end = crossings.BEGIN.format(block="comparator"), crossings.END.format(block="comparator")
    notes = f"Before\n\n{begin}\nold\n{end}\n\nAfter\n"
    placed = crossings.placed(notes, "comparator", f"{begin}\nnew\n{end}")
    assert placed == f"Before\n\n{begin}\nnew\n{end}\n\nAfter\n"


@pytest.mark.parametrize("notes", ["no markers\n", "{begin}\nonly the beginning\n",
                                   "{begin}\n{end}\n{begin}\n{end}\n"])
def test_notes_without_one_place_fail(notes):
    begin, end = crossings.BEGIN.format(block="comparator"), crossings.END.format(block="comparator")
    with pytest.raises(crossings.StudyError):
        crossings.placed(notes.format(begin=begin, end=end), "comparator", "table")


def test_a_run_without_values_fails(tmp_path, monkeypatch):
    step = crossings.Step("comparator", "study/modulator.toml", "comparator", ("sf_27",))
    monkeypatch.setattr(crossings.Step, "folder", property(lambda self: tmp_path / "none"))
    with pytest.raises(crossings.StudyError, match="missing"):
        crossings.results_of(step)


# the commit of each run

def test_each_run_is_named_by_its_own_commit():
    first = crossings.Step("modulator", "study/modulator.toml", "supply", ("sf_27",))
    second = crossings.Step("modulator", "study/modulator.toml", "gain", ("sf_27",))
    results = {first: [(AT_MOST, {"sf_27": [1.0]})], second: [(AT_MOST, {"sf_27": [2.0]})]}
    text = crossings.table("modulator", [first, second], results, {first: "aaa1111", second: "bbb2222"})
    assert "supply --corner sf_27 --samples 0 --out build/crossings/modulator_supply`` at commit aaa1111" in text
    assert "gain --corner sf_27 --samples 0 --out build/crossings/modulator_gain`` at commit bbb2222" in text


def test_the_run_commit_is_read_from_its_folder(tmp_path):
    (tmp_path / crossings.RUN_COMMIT).write_text("abc1234 with uncommitted changes\n")
    assert crossings.run_commit(tmp_path) == "abc1234 with uncommitted changes"


@pytest.mark.parametrize("text", [None, "", "\n", "abc1234\ndef5678\n"])
def test_a_run_without_one_commit_fails(tmp_path, text):
    if text is not None:
        (tmp_path / crossings.RUN_COMMIT).write_text(text)
    with pytest.raises(crossings.StudyError):
        crossings.run_commit(tmp_path)


def test_a_run_writes_the_commit_it_started_at(tmp_path, monkeypatch):
    step = crossings.Step("comparator", "study/modulator.toml", "comparator", ("sf_27",))
    monkeypatch.setattr(crossings.Step, "folder", property(lambda self: tmp_path / "run"))
    monkeypatch.setattr(crossings.Step, "command", lambda self, jobs=None: ["signoff", "sim"])
    monkeypatch.setattr(crossings, "commit", lambda: "abc1234")

    def signoff(words, cwd):
        values_file(tmp_path, HEADER + "comparator_resolve_ns,sf_27,3.9,ns,x\n")
        return crossings.subprocess.CompletedProcess(words, 0)

    monkeypatch.setattr(crossings.subprocess, "run", signoff)
    crossings.run(plan=(step,))
    assert crossings.run_commit(tmp_path / "run") == "abc1234"


def test_a_failed_run_leaves_no_commit(tmp_path, monkeypatch):
    step = crossings.Step("comparator", "study/modulator.toml", "comparator", ("sf_27",))
    monkeypatch.setattr(crossings.Step, "folder", property(lambda self: tmp_path / "run"))
    monkeypatch.setattr(crossings.Step, "command", lambda self, jobs=None: ["signoff", "sim"])
    monkeypatch.setattr(crossings, "commit", lambda: "abc1234")
    values_file(tmp_path, HEADER + "comparator_resolve_ns,sf_27,3.9,ns,x\n")
    (tmp_path / "run" / crossings.RUN_COMMIT).write_text("old1234\n")
    failed = crossings.subprocess.CompletedProcess(["signoff", "sim"], 2)
    monkeypatch.setattr(crossings.subprocess, "run", lambda words, cwd: failed)
    with pytest.raises(crossings.StudyError, match="exited with 2"):
        crossings.run(plan=(step,))
    assert not (tmp_path / "run" / crossings.RUN_COMMIT).exists()
