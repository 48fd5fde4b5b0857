import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from poise_sigma.sizing import paper, study
from poise_sigma.sizing.loop import simulate

VALUES = Path(study.VALUES)


@pytest.fixture(scope="module")
def table():
    """A passives table of the study's own making, read back."""
    path = Path(__file__).parent.parent / "poise_sigma" / "sizing" / "passives.toml"
    return tomllib.loads(path.read_text())


def test_limits_name_every_row_and_corner():
    rows, names = study.limits()
    assert rows["gain_error_pct"][2] == 2
    assert rows["sndr_db"][1] == 40
    assert len(names) == 9 and "ff_125" in names


def test_limits_without_rows_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(ValueError):
        study.limits(empty)


def test_cases_hold_both_views(table):
    _, names = study.limits()
    found = study.cases(table, names)
    assert len(found) == 18
    hot = {case.view: case.resistance for case in found if case.corner == "ff_125"}
    # the card's coefficient takes xhigh_po lower when hot
    assert hot["card"] < hot["ngspice"]
    cold = {case.view: case.resistance for case in found if case.corner == "ss_m40"}
    assert cold["card"] > cold["ngspice"]


def test_cases_fail_on_a_missing_corner_or_figure(table):
    _, names = study.limits()
    corners = table["corner"]
    partial = dict(table, corner={key: value for key, value in corners.items() if key != "ss_27"})
    with pytest.raises(ValueError, match="ss_27"):
        study.cases(partial, names)
    garbled = dict(table, corner=dict(corners, ss_27=dict(corners["ss_27"], mim_ff="many")))
    with pytest.raises(ValueError):
        study.cases(garbled, names)
    negative = dict(table, corner=dict(corners, ff_27=dict(corners["ff_27"], card_factor=-1.0)))
    with pytest.raises(ValueError):
        study.cases(negative, names)
    lacking = dict(table, corner=dict(corners, tt_m40={k: v for k, v in corners["tt_m40"].items() if k != "r2"}))
    with pytest.raises(ValueError, match="tt_m40"):
        study.cases(lacking, names)


def test_mismatch_of_the_default_pair_is_the_plans_figure(table):
    # 200 kOhm drawn 5.73 um wide in 573 um: 3 x sqrt(2) x 4.64 % / sqrt(5.73 x 573) = 0.344 %
    value = study.mismatch_3sigma_pct(study.Candidate(200e3, 2.5e-12, 1e6, 10e-12), table)
    assert value == pytest.approx(3 * math.sqrt(2) * 4.64 / math.sqrt(5.73 * 573), rel=0.02)


WORST = dict(sndr_db=60.0, thd_dbc=-60.0, gain_budget_pct=1.2, supply_ua=25.0, area_um2=40000.0, settle_words=8,
             gain_periods=600)


def test_margins_pass_the_plain_case():
    rows, _ = study.limits()
    assert study.passes(WORST, rows)


@pytest.mark.parametrize("key, value", [("sndr_db", 49.99), ("thd_dbc", -49.99), ("gain_budget_pct", 1.51),
                                        ("supply_ua", 30.01), ("area_um2", 50001.0),
                                        ("settle_words", 9), ("gain_periods", None),
                                        ("settle_words", None)])
def test_a_figure_just_past_its_margin_fails(key, value):
    rows, _ = study.limits()
    assert not study.passes(dict(WORST, **{key: value}), rows)


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_shortest_gain_record_then_the_least_area(order):
    rows, _ = study.limits()
    entries = [("short", dict(WORST, gain_periods=500, area_um2=45000.0)),
               ("long", dict(WORST, gain_periods=501, area_um2=30000.0))]
    if order:
        entries.reverse()
    assert study.choose(dict(entries), rows) == "short"
    ties = [("first", dict(WORST, area_um2=45000.0)), ("second", dict(WORST, area_um2=44000.0))]
    if order:
        ties.reverse()
    assert study.choose(dict(ties), rows) == "second"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_on_equal_record_and_area_takes_the_smaller_gain_budget(order):
    rows, _ = study.limits()
    # "a" sorts first by name but has the larger budget
    entries = [("a", dict(WORST, gain_budget_pct=1.18)), ("b", dict(WORST, gain_budget_pct=0.83))]
    if order:
        entries.reverse()
    assert study.choose(dict(entries), rows) == "b"


def test_choice_on_a_full_tie_fails():
    rows, _ = study.limits()
    with pytest.raises(ValueError, match="tie"):
        study.choose({"a": dict(WORST), "b": dict(WORST)}, rows)


def test_choice_without_a_passing_candidate_fails():
    rows, _ = study.limits()
    with pytest.raises(ValueError):
        study.choose({"poor": dict(WORST, sndr_db=30.0)}, rows)


@pytest.mark.parametrize("order", [0, 1])
def test_budget_takes_the_worst_case_with_the_driver(table, order, monkeypatch):
    monkeypatch.setattr(study, "area_um2", lambda candidate, table: (1.0, {}))
    results = [dict(sndr_db=60.0, thd_dbc=-70.0, gain_error_pct=-0.9, inl_pct=0.1, supply_ua=20.0),
               dict(sndr_db=55.0, thd_dbc=-65.0, gain_error_pct=0.2, inl_pct=0.2, supply_ua=24.0)]
    if order:
        results.reverse()
    candidate = study.Candidate(200e3, 2.5e-12, 2e6, 10e-12)
    worst = study.budget(candidate, results, table)
    sigma3 = study.mismatch_3sigma_pct(candidate, table)
    # -0.9 % alone is 0.9 %; 0.2 % with the driver's +0.2 % is 0.4 %
    assert worst["gain_budget_pct"] == pytest.approx(0.9 + sigma3)
    assert worst["sndr_db"] == 55.0 and worst["thd_dbc"] == -65.0 and worst["supply_ua"] == 24.0


def test_chosen_values_file_holds_every_key():
    values = study.read_values(VALUES)
    loop = values["loop"]
    assert 1 <= loop["rfb_ohm"] / loop["rin_ohm"] <= 1.01
    for name in ("ci", "long_form"):
        window = values["gain_bench"][name]
        assert window["window_periods"] == 3 * window["sinc3_ratio"] - 2


def test_gain_windows_are_named_apart():
    gain = study.read_values(VALUES)["gain_bench"]
    assert gain["ci"]["sinc3_ratio"] == 128 and gain["ci"]["window_periods"] == 382
    assert gain["long_form"]["sinc3_ratio"] == 256 and gain["long_form"]["window_periods"] == 766
    assert gain["long_form"]["resolution_pct"] < gain["ci"]["resolution_pct"]


def test_values_file_missing_a_key_fails(tmp_path):
    text = VALUES.read_text().replace("warmup_words", "warm_words")
    path = tmp_path / "values.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="warmup_words"):
        study.read_values(path)


def without_table(text, name):
    """The values file's text with one table and its keys left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line == f"[{name}]"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("name", ["ci", "long_form"])
def test_values_file_missing_a_gain_window_fails(tmp_path, name):
    text = VALUES.read_text()
    assert f"[gain_bench.{name}]" in text
    path = tmp_path / "values.toml"
    path.write_text(without_table(text, f"gain_bench.{name}"))
    with pytest.raises(ValueError, match=f"gain_bench.{name}"):
        study.read_values(path)


def test_values_file_with_window_keys_directly_under_gain_bench_fails(tmp_path):
    # the form before the two windows were named apart
    text = without_table(without_table(VALUES.read_text(), "gain_bench.ci"), "gain_bench.long_form")
    loose = "[gain_bench]\nsettle_periods = 0\nwindow_periods = 766\nsinc3_ratio = 256\n"
    path = tmp_path / "values.toml"
    path.write_text(text + loose)
    with pytest.raises(ValueError, match="gain_bench.ci"):
        study.read_values(path)
    kept = VALUES.read_text().replace("\n[gain_bench.ci]\n", "\n[gain_bench]\nsinc3_ratio = 256\n\n[gain_bench.ci]\n")
    path.write_text(kept)
    with pytest.raises(ValueError, match="outside"):
        study.read_values(path)


@pytest.mark.parametrize("old, new", [("window_periods = 382", "window_periods = 383"),
                                      ("window_periods = 766", "window_periods = 382"),
                                      ("sinc3_ratio = 128", "sinc3_ratio = 0")])
def test_values_file_with_a_garbled_gain_window_fails(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        study.read_values(path)


def test_values_writer_names_both_gain_windows(tmp_path, table):
    candidate = study.Candidate(200e3, 1.25e-12, 2e6, 5e-12, 0.01)
    worst = dict(WORST, gain_budget_pct=0.83)
    records = {"warmup_words": 8,
               "gain": {"settle_periods": 0, "window_periods": 766, "ratio": 256},
               "ci_window": {"settle_periods": 0, "window_periods": 382, "sinc3_ratio": 128, "resolution_pct": 0.27}}
    path = tmp_path / "values.toml"
    study.write_values(path, candidate, worst, table, records, {"command": "study", "commit": "none"})
    gain = study.read_values(path)["gain_bench"]
    assert gain["ci"] == {"settle_periods": 0, "window_periods": 382, "sinc3_ratio": 128, "resolution_pct": 0.27}
    assert gain["long_form"] == {"settle_periods": 0, "window_periods": 766, "sinc3_ratio": 256,
                                 "resolution_pct": 0.1}


def errors_of(row, ratio=128):
    return {ratio: np.array(row, dtype=float)}


@pytest.mark.parametrize("worst, resolution", [(0.28, 0.28), (0.2801, 0.29), (0.2649, 0.27)])
def test_ci_window_rounds_its_worst_error_up(worst, resolution):
    window = study.ci_window(errors_of([0.1, worst, 0.2, 0.1]))
    assert window["resolution_pct"] == resolution
    assert window["worst_pct"] == worst and window["worst_start"] == 1
    assert window["settle_periods"] == 0 and window["window_periods"] == 382


@pytest.mark.parametrize("order", [0, 1])
def test_ci_window_takes_the_worst_start_and_the_worst_late_start(order):
    row = [0.12, 0.26, 0.05, 0.08, 0.24, 0.11]
    if order:
        row.reverse()
    window = study.ci_window(errors_of(row))
    assert window["worst_pct"] == 0.26 and window["resolution_pct"] == 0.26
    assert window["worst_start"] == (4 if order else 1)
    # over the later half of the starts
    assert window["worst_second_half_pct"] == (0.26 if order else 0.24)


@pytest.mark.parametrize("errors", [{}, {256: np.array([0.05, 0.06])}, errors_of([0.1, math.nan]),
                                    errors_of([])])
def test_ci_window_of_a_missing_or_garbled_record_fails(errors):
    with pytest.raises(ValueError):
        study.ci_window(errors)


def test_dc_gain_at_the_chosen_values_agrees_with_the_movement_of_x(table):
    # gain = ratio - (1 + ratio) d(mean X) / d(VIN) by hand with ratio = Rfb / Rin, against the gain
    # from the bit density
    values = study.read_values(VALUES)["loop"]
    ratio = values["rfb_ohm"] / values["rin_ohm"]
    candidate = study.Candidate(values["rin_ohm"], values["c1_f"], values["r2_ohm"], values["c2_f"], ratio - 1)
    _, names = study.limits()
    case = next(c for c in study.cases(table, names) if c.corner == "ff_125" and c.view == "card")
    loop = study.loop_at(candidate, case, table)
    record = simulate([loop, loop], 120000, [0.45, 1.35], averages_from=4000)
    density = record.bits[:, 4000:].mean(axis=1)
    gain = (density[1] - density[0]) * 1.8 / 0.9
    hand = ratio - (1 + ratio) * (record.means["x"][1] - record.means["x"][0]) / 0.9
    assert gain == pytest.approx(hand, abs=2e-4)
    # the hand value without the movement of X would be told apart
    assert abs(gain - ratio) > 1e-3


def test_compare_paper_refuses_an_empty_run():
    empty = paper.LoopRun(bits=np.array([]), times=np.array([]), filtered=np.array([]), parameters={},
                          seconds=0.0, analysis_seconds=0.0)
    with pytest.raises(ValueError):
        study.compare_paper(empty, 0.01)


def test_compare_paper_refuses_a_run_too_short_for_its_quarters():
    # three bits give empty quarters, whose means would be NaN
    short = paper.LoopRun(bits=np.array([1, 0, 1], dtype=np.uint8), times=np.array([1e-5]),
                          filtered=np.array([2.5]), parameters={}, seconds=0.0, analysis_seconds=0.0)
    with pytest.raises(ValueError, match="four bits"):
        study.compare_paper(short, 0.01)


def test_welch_reads_a_known_white_density():
    rng = np.random.default_rng(7)
    rate = 1e6
    values = rng.normal(0.0, 1.0, 2 ** 16)
    freqs, density = study.welch(values, rate)
    inside = (freqs > 1e3) & (freqs < 4e5)
    # unit variance spread over rate / 2 gives 2 / rate one-sided
    assert density[inside].mean() == pytest.approx(2 / rate, rel=0.05)


@pytest.mark.parametrize("corner", ["ss_m40", "ff_125"])
def test_loop_takes_the_resistance_that_ngspice_measures(table, corner):
    # The drawn pair of 201.94 kOhm at tt_27, at the corner in ngspice's own view.
    _, names = study.limits()
    case = next(c for c in study.cases(table, names) if c.corner == corner and c.view == "ngspice")
    measured = table["corner"][corner]["rin_rfb"]["resistance_ohm"]
    drawn = table["corner"]["tt_27"]["rin_rfb"]["resistance_ohm"]
    loop = study.loop_at(study.Candidate(drawn, 2.5e-12, 1e6, 10e-12), case, table)
    assert loop.rin == pytest.approx(measured, rel=0.01)
    assert loop.rfb == pytest.approx(measured, rel=0.01)


def test_paper_noise_refuses_a_short_record():
    with pytest.raises(ValueError, match="bits"):
        study.paper_noise(np.zeros(1000), study.PAPER_DELAY)


def test_welch_detrend_removes_a_ramp():
    rate = 1e6
    steps = np.arange(2 ** 15)
    ramp = 1e-3 * steps
    freqs, kept = study.welch(ramp, rate)
    _, removed = study.welch(ramp, rate, detrend=True)
    inside = freqs > 1e4
    assert removed[inside].max() < 1e-12 * kept[inside].max()


def test_settling_is_not_a_dip_inside_the_limit():
    # the error dips to 0.05 % at start 2 and comes back to 0.3 %; it stays inside from start 6
    error = [0.5, 0.4, 0.05, 0.3, 0.2, 0.12, 0.09, 0.08, 0.1, 0.07, 0.06, 0.05]
    assert study.settled_from(error, 0.1, 1) == (6, 0.1)
    assert study.settled_from(error, 0.1, 2) == (6, 0.1)
    # just past the limit at the last start searched
    assert study.settled_from(error[:-1] + [0.1001], 0.1, 1) == (None, None)


def test_settling_in_the_second_half_of_the_row_is_not_taken():
    # inside from start 6 of 12 is taken, from start 7 of 12 is not: too few later starts judged
    assert study.settled_from([0.3] * 6 + [0.05] * 6, 0.1, 1) == (6, 0.05)
    assert study.settled_from([0.3] * 7 + [0.05] * 5, 0.1, 1) == (None, None)


@pytest.mark.parametrize("order", [0, 1])
def test_settling_takes_the_worst_error_after_it(order):
    tail = [0.02, 0.09] if order else [0.09, 0.02]
    assert study.settled_from([0.3] + tail, 0.1, 1) == (1, 0.09)


@pytest.mark.parametrize("error", [[], [0.1, math.nan], [[0.1, 0.2]], ["a", "b"]])
def test_settling_of_a_garbled_error_fails(error):
    with pytest.raises(ValueError):
        study.settled_from(error, 0.1, 1)
