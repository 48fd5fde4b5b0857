"""The decision sweep's reading and analysis, on made-up records, on a stand-in comparator and on the extracted
comparator at the loop's settings."""

from pathlib import Path

import pytest

from poise_sigma import ngspice

import standins
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "decision_sweep_standin.spice"
LEANING = CASES / "decision_sweep_memory_standin.spice"
MADE_UP_CORNERS = CASES / "decision_sweep_corners.toml"
STUDY_CORNERS = ROOT / "study" / "corners.toml"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
sweep = standins.script("decision_sweep")

# trip at -7.1 mV, between the levels -7.25 and -7 mV, and no band
KNOWN = {"TRIP": "-0.0071", "BAND_LOW": "0", "BAND_HIGH": "0"}


def pairs(path):
    return [(level, decision) for level, _, _, _, decision in sweep.read_record(path)]


def standin(folder, **changes):
    return standins.filled(STANDIN, folder, KNOWN | changes)


def run(capsys, arguments):
    """The script's figures, which carry the prefix sweep."""
    assert sweep.main([str(argument) for argument in arguments]) == 0
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if line.startswith("sweep."):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# analysis of records

def test_clean_record_has_no_wrong_decisions():
    assert sweep.analyse(pairs(CASES / "decision_sweep_clean.txt")) == {
        "trip_mv": -9.125, "wrong_decisions": 0, "band_mv": 0.0}


def test_record_in_either_order_gives_the_same_figures():
    found = pairs(CASES / "decision_sweep_wide_high.txt")
    assert sweep.analyse(found[::-1]) == sweep.analyse(found)
    assert sweep.analyse(found[1::2] + found[::2]) == sweep.analyse(found)


@pytest.mark.parametrize("case, trip, band_from", [("wide_high", -10.375, -9.5), ("wide_low", -9.125, -10.25)])
def test_fewer_wrong_decisions_win_on_either_side(case, trip, band_from):
    """Two low levels above three high ones, and two high levels below three low ones: the trip point must leave
    the two levels, 12 decisions, as wrong in both orders."""
    found = sweep.analyse(pairs(CASES / f"decision_sweep_{case}.txt"))
    assert found["trip_mv"] == trip and found["wrong_decisions"] == 12
    assert found["band_mv"] == 0.5 and found["band_from_mv"] == band_from


def test_lone_wrong_decision_two_levels_past_the_trip_counts():
    found = pairs(CASES / "decision_sweep_clean.txt")
    found[found.index((-8.5, 1))] = (-8.5, 0)
    assert sweep.analyse(found) == {"trip_mv": -9.125, "wrong_decisions": 1, "band_mv": 0.25,
                                    "band_from_mv": -8.5, "band_to_mv": -8.5}


def test_lone_wrong_decision_beside_the_trip_is_not_counted():
    """-9 mV lies 0.125 mV above the trip point, inside the 0.25 mV tolerance."""
    found = pairs(CASES / "decision_sweep_clean.txt")
    found[found.index((-9.0, 1))] = (-9.0, 0)
    assert sweep.analyse(found) == {"trip_mv": -9.125, "wrong_decisions": 0, "band_mv": 0.0}


def test_lone_wrong_decision_one_level_further_moves_the_trip_a_step():
    """At -8.875 mV both -9 and -8.75 mV lie inside the tolerance, which leaves nothing to count."""
    found = pairs(CASES / "decision_sweep_clean.txt")
    found[found.index((-8.75, 1))] = (-8.75, 0)
    assert sweep.analyse(found) == {"trip_mv": -8.875, "wrong_decisions": 0, "band_mv": 0.0}


def decided(highs):
    """Six decisions at each level from -0.5 mV upwards, the given number of them high."""
    return [(-0.5 + 0.25 * index, int(read < high)) for index, high in enumerate(highs) for read in range(6)]


def test_tie_goes_to_the_lower_of_two_equally_near_candidates():
    """Half the decisions at 0 mV, the middle of the sweep, are high: -0.125 and 0.125 mV each leave three."""
    found = decided([0, 0, 3, 6, 6])
    assert sweep.analyse(found) == {"trip_mv": -0.125, "wrong_decisions": 0, "band_mv": 0.0}
    assert sweep.analyse(found[::-1]) == sweep.analyse(found)


@pytest.mark.parametrize("highs", [[6, 6, 6, 6, 6], [0, 0, 0, 0, 0]], ids=["all high", "all low"])
def test_a_sweep_that_misses_the_trip_fails(highs):
    with pytest.raises(sweep.SweepError, match="beyond the sweep"):
        sweep.analyse(decided(highs))


@pytest.mark.parametrize("highs, trip", [([0, 6, 6, 6, 6], -0.375), ([0, 0, 0, 0, 6], 0.375)])
def test_trip_between_the_two_outer_levels_is_found(highs, trip):
    assert sweep.analyse(decided(highs))["trip_mv"] == trip


def test_tie_goes_to_the_candidate_nearest_the_middle():
    """Half the decisions at 0.5 and at 1 mV are high, the rest low: 0.875 mV and 1.125 mV each leave the three
    at 0.5 mV, and 0.875 mV lies nearer the middle of the sweep (0.25 mV)."""
    found = decided([0, 0, 0, 0, 3, 0, 3])
    assert sweep.analyse(found) == {"trip_mv": 0.875, "wrong_decisions": 3, "band_mv": 0.25,
                                    "band_from_mv": 0.5, "band_to_mv": 0.5}
    assert sweep.analyse(found[::-1]) == sweep.analyse(found)


@pytest.mark.parametrize("bad, message", [([], "no decisions"), ([(-9.0, 1)], "fewer than two"),
                                          ([(-9.0, 1), (-8.75, 2)], "neither"),
                                          ([(-9.0, 0), (-8.75, 1), (-8.25, 1)], "evenly")])
def test_unusable_decisions_fail(bad, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.analyse(bad)


# trip point after each sign

def leaning(after_high, after_low):
    """Record rows over -10 to -6 mV, low below and high above the given trip point for the first read after each
    sign, and the other way round for the second and third reads."""
    rows = []
    for index in range(17):
        level = -10 + 0.25 * index
        for before, trip in ((30, after_high), (-30, after_low)):
            for read in (1, 2, 3):
                high = (level > trip) == (read == 1)
                rows.append((level, before, read, 1.8 * high, int(high)))
    return rows


def test_clean_record_has_no_memory():
    rows = sweep.read_record(CASES / "decision_sweep_clean.txt")
    assert sweep.memory(rows) == {"trip_after_high_mv": -9.125, "trip_after_low_mv": -9.125, "memory_mv": 0.0}


@pytest.mark.parametrize("after_high, after_low, memory", [(-8.1, -7.9, 0.25), (-7.9, -8.1, -0.25),
                                                           (-9.1, -6.9, 2.25), (-6.9, -9.1, -2.25)])
def test_memory_takes_its_sign_from_the_lean(after_high, after_low, memory):
    """Only the first read after each sign counts: the other two, made the other way round, must not move it."""
    found = sweep.memory(leaning(after_high, after_low))
    assert found["memory_mv"] == pytest.approx(memory, abs=1e-9)
    assert found["trip_after_high_mv"] == pytest.approx(round(after_high * 8) / 8, abs=1e-9)


def test_memory_with_one_sign_beyond_the_sweep_fails():
    with pytest.raises(sweep.SweepError, match="beyond the sweep"):
        sweep.memory(leaning(-8.1, -5.0))


def test_memory_without_first_reads_fails():
    rows = [row for row in sweep.read_record(CASES / "decision_sweep_clean.txt") if row[2] != 1]
    with pytest.raises(sweep.SweepError, match="no decisions"):
        sweep.memory(rows)


# corners of another file

def test_study_corner_gives_its_own_supply():
    corner = sweep.read_corner(STUDY_CORNERS, "ss_m40_1v62")
    assert (corner.process, corner.temperature, corner.vdd, corner.res, corner.cap) == ("ss", -40, 1.62, "high",
                                                                                         "high")
    assert sweep.read_corner(sweep.LIMITS, "ss_m40").vdd == 1.8


@pytest.mark.parametrize("name, message", [
    ("ss_m40_1v8", "not one of"), ("nokit_27", "cannot be loaded"), ("tt_27_no_supply", "missing"),
    ("tt_27_worded_supply", "not a number"), ("tt_27_no_supply_at_all", "supply of 0"),
    ("tt_27_twice", "2 times")])
def test_unusable_corner_fails(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_corner(MADE_UP_CORNERS, name)


def test_missing_or_garbled_corner_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no corner file"):
        sweep.read_corner(tmp_path / "absent.toml", "tt_27")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = 'tt_27'\n")
    with pytest.raises(sweep.SweepError, match="not readable"):
        sweep.read_corner(tmp_path / "garbled.toml", "tt_27")
    (tmp_path / "empty.toml").write_text("kind = 'analog'\n")
    with pytest.raises(sweep.SweepError, match="no \\[\\[corner\\]\\] table"):
        sweep.read_corner(tmp_path / "empty.toml", "tt_27")


def test_the_corners_supply_reaches_both_decks():
    corner = sweep.read_corner(MADE_UP_CORNERS, "tt_27_1v5")
    levels = sweep.levels(-9.0, 1)
    deck = sweep.sweep_deck("comparator.spice", corner, "bench", levels)
    for line in ("VDD vdd 0 1.5", "VCLK clk 0 PULSE(0 1.5 25n", "VINN inn 0 0.75", "VLOAD load 0 1.5",
                 "PWL(0 0.771000 "):
        assert line in deck
    bisection = sweep.bisection_deck("comparator.spice", corner)
    assert "VDD vdd 0 1.5" in bisection and "VINP inp 0 {0.75+level}" in bisection and "let half = 0.75" in bisection
    assert not [line for line in deck.split("\n") + bisection.split("\n") if line.startswith("V") and "1.8" in line]


def test_standin_at_a_study_corner(tmp_path, capsys):
    """The study's slow, cold corner at 1.62 V: the supply and the passives' cards reach the run's decks."""
    found = run(capsys, [standin(tmp_path), "ss_m40_1v62", tmp_path / "run", "--settings", "loop", "--span-mv", "2",
                         "--corners", STUDY_CORNERS])
    assert found["sweep.trip_mv"] == -7.125 and found["sweep.memory_mv"] == 0
    for stage in ("bisection", "sweep"):
        deck = (tmp_path / "run" / stage / "bench.sp").read_text()
        assert "VDD vdd 0 1.62" in deck and ".temp -40" in deck and "res_high__cap_high" in deck
    assert "at ss_m40_1v62 (1.62 V)" in (tmp_path / "run" / sweep.RECORD).read_text()


def test_corner_without_models_fails_before_any_run(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot be loaded"):
        sweep.main([str(standin(tmp_path)), "nokit_27", str(tmp_path / "run"), "--settings", "loop",
                    "--corners", str(MADE_UP_CORNERS)])
    assert not (tmp_path / "run").exists()


def test_unknown_corner_of_the_limits_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="not one of"):
        sweep.main([str(standin(tmp_path)), "ss_m40_1v62", str(tmp_path / "run"), "--settings", "loop"])


# records and waveforms

def test_record_round_trip(tmp_path):
    rows = sweep.read_record(CASES / "decision_sweep_wide_low.txt")
    sweep.write_record(tmp_path / "record.txt", rows, "copy")
    assert sweep.read_record(tmp_path / "record.txt") == rows


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "lacks reads"),
    (lambda lines: lines + [lines[-1]], "twice"),
    (lambda lines: lines[:5] + [lines[5].replace(" 0.000000 0", " 0.0x0000 0")] + lines[6:], "unreadable row"),
    (lambda lines: lines[:3] + [lines[3].replace("+30", "+20")] + lines[4:], "unreadable row"),
    (lambda lines: lines[:5] + [lines[5] + " 1"] + lines[6:], "unreadable row"),
    (lambda lines: lines[:1] + lines[2:], "no header")])
def test_garbled_record_fails(tmp_path, change, message):
    lines = (CASES / "decision_sweep_clean.txt").read_text().rstrip("\n").split("\n")
    (tmp_path / "record.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_record(tmp_path / "record.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no record"):
        sweep.read_record(tmp_path / "absent.txt")


def test_waveform_read_at_the_benchs_read_times():
    _, reads = sweep.schedule([-9.0])
    time, q = sweep.read_waveform(CASES / "decision_sweep_waveform.txt")
    rows = sweep.decisions(time, q, reads, 1.8)
    assert [(before, read, decision) for _, before, read, _, decision in rows] == [
        (30, 1, 1), (30, 2, 1), (30, 3, 1), (-30, 1, 0), (-30, 2, 1), (-30, 3, 0)]


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["time v(qb)"] + lines[1:], "names the columns"),
    (lambda lines: lines[:40] + ["3.5e-07 1.8e+00 oops"] + lines[41:], "not a number"),
    (lambda lines: lines[:40] + ["3.5e-07 nan"] + lines[41:], "not finite"),
    (lambda lines: lines[:40] + ["1e-09 0"] + lines[41:], "goes back"),
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: lines[:2], "fewer than two rows")])
def test_garbled_waveform_fails(tmp_path, change, message):
    lines = (CASES / "decision_sweep_waveform.txt").read_text().rstrip("\n").split("\n")
    (tmp_path / "q.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_waveform(tmp_path / "q.txt")


def test_short_or_missing_waveform_fails(tmp_path):
    lines = (CASES / "decision_sweep_waveform.txt").read_text().split("\n")
    (tmp_path / "q.txt").write_text("\n".join(lines[:110]) + "\n")
    _, reads = sweep.schedule([-9.0])
    with pytest.raises(sweep.SweepError, match="before the read"):
        sweep.decisions(*sweep.read_waveform(tmp_path / "q.txt"), reads, 1.8)
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_waveform(tmp_path / "absent.txt")


def test_log_without_its_figures_fails():
    log = "Total elapsed time (seconds) = 4.694 \nTotal analysis time (seconds) = 4.28699\n"
    with pytest.raises(sweep.SweepError, match="time point"):
        sweep.cost(log)
    assert sweep.cost(log + "Transient timepoints = 3533\n") == (4.694, 4.28699, 3533)
    with pytest.raises(ngspice.SimulationError):
        sweep.cost("Transient timepoints = 3533\n")
    with pytest.raises(sweep.SweepError, match="trip points"):
        sweep.read_bisection("trip_mv = nan\n")
    with pytest.raises(sweep.SweepError, match="trip points"):
        sweep.read_bisection("decision = 1.8\n")


# decks

def test_decks_hold_the_chosen_settings_and_the_benchs_load():
    levels = sweep.levels(-9.1, 1)
    bench = sweep.sweep_deck("comparator.spice", "ss_m40", "bench", levels)
    loop = sweep.sweep_deck("comparator.spice", "ss_m40", "loop", levels)
    assert "tran 50p 5400n 0 50p" in bench and ".option klu" in bench and "trtol" not in bench
    assert "tran 0.1n 5400n 0 50n" in loop and ".option klu" in loop and ".option trtol=1" in loop
    assert "reltol" not in bench + loop
    for deck in (bench, loop):
        assert "XDATAP load q load load sky130_fd_pr__pfet_01v8 w=1.26 l=0.15" in deck
        assert "XDATAN vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in deck
    assert ".option reltol=1e-4" in sweep.bisection_deck("comparator.spice", "tt_27")


def test_levels_lie_on_the_grid_and_change_while_the_clock_is_low():
    levels = sweep.levels(-9.1, 1)
    assert levels == [-10.0, -9.75, -9.5, -9.25, -9.0, -8.75, -8.5, -8.25, -8.0]
    inputs, reads = sweep.schedule(levels)
    assert len(inputs) == 9 * 12 and len(reads) == 9 * 6
    assert inputs[:6] == [21.0] * 3 + [-10.0] * 3 and inputs[6:12] == [-39.0] * 3 + [-10.0] * 3
    deck = sweep.sweep_deck("comparator.spice", "tt_27", "loop", levels)
    points = deck.split("PWL(")[1].split(")")[0].replace("\n+", " ").split()
    for at in points[2::2]:
        assert 0.2 < float(at.rstrip("n")) % sweep.PERIOD_NS < 25


def test_unknown_settings_corner_and_span_are_refused():
    with pytest.raises(sweep.SweepError, match="settings"):
        sweep.sweep_deck("comparator.spice", "tt_27", "fine", [0.0, 0.25])
    with pytest.raises(sweep.SweepError, match="not one of"):
        sweep.sweep_deck("comparator.spice", "nokit_27", "loop", [0.0, 0.25])
    with pytest.raises(sweep.SweepError, match="span"):
        sweep.levels(-9.0, 0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no netlist"):
        sweep.main([str(tmp_path / "absent.spice"), "tt_27", str(tmp_path / "run"), "--settings", "loop"])


# stand-in comparator

def test_standin_with_known_trip_has_no_wrong_decisions(tmp_path, capsys):
    found = run(capsys, [standin(tmp_path), "tt_27", tmp_path / "run", "--settings", "loop"])
    assert found["sweep.wrong_decisions"] == 0 and found["sweep.band_mv"] == 0
    assert found["sweep.trip_mv"] == pytest.approx(-7.1, abs=sweep.STEP_MV)
    assert found["sweep.bisection_mv"] == pytest.approx(-7.1, abs=0.2)
    assert found["sweep.levels"] == 121


def test_standin_at_the_benchs_settings(tmp_path, capsys):
    found = run(capsys, [standin(tmp_path), "tt_27", tmp_path / "run", "--settings", "bench", "--span-mv", "1"])
    assert found["sweep.wrong_decisions"] == 0 and found["sweep.trip_mv"] == -7.125
    assert found["sweep.points"] > 9 * 12 * 1000


def test_standin_with_a_planted_band(tmp_path, capsys):
    """High from -11.6 to -10.4 mV holds the five levels -11.5 to -10.5 mV, six decisions each."""
    found = run(capsys, [standin(tmp_path, BAND_LOW="-0.0116", BAND_HIGH="-0.0104"), "tt_27", tmp_path / "run",
                         "--settings", "loop"])
    assert found["sweep.wrong_decisions"] == 30 and found["sweep.band_mv"] == 1.25
    assert found["sweep.trip_mv"] == -7.125


def test_trip_just_inside_the_search_end_is_found(tmp_path, capsys):
    found = run(capsys, [standin(tmp_path, TRIP="-0.0494"), "tt_27", tmp_path / "run", "--settings", "loop",
                         "--span-mv", "1"])
    assert found["sweep.bisection_mv"] == pytest.approx(-49.4, abs=0.2)
    assert found["sweep.trip_mv"] == -49.375 and found["sweep.wrong_decisions"] == 0


@pytest.mark.parametrize("lean, memory", [("0.001", 2.0), ("-0.001", -2.0)], ids=["towards", "away"])
def test_standin_that_leans_on_its_last_decision(tmp_path, capsys, lean, memory):
    """Trip points 1 mV either side of -7.1 mV, at -8.1 and -6.1 mV, between the levels of the 0.25 mV grid."""
    netlist = standins.filled(LEANING, tmp_path, {"TRIP": "-0.0071", "LEAN": lean})
    found = run(capsys, [netlist, "tt_27", tmp_path / "run", "--settings", "loop", "--centre-mv", "-7",
                         "--span-mv", "4"])
    assert found["sweep.memory_mv"] == memory
    assert found["sweep.trip_after_high_mv"] == -7.125 - memory / 2


@pytest.mark.parametrize("trip, message", [("-0.0505", "decides high at the low end"),
                                           ("0.0505", "decides low at the high end")])
def test_trip_past_the_search_ends_fails(tmp_path, trip, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.main([str(standin(tmp_path, TRIP=trip)), "tt_27", str(tmp_path / "run"), "--settings", "loop"])


# extracted comparator

def test_extracted_comparator_decides_wrongly_at_the_loops_settings(tmp_path, capsys):
    """tt_27 over -13.75 to -5.75 mV, which holds the wrong band that the full sweep finds."""
    assert EXTRACTED.is_file(), "run 'make extracted' first: the extracted comparator is missing"
    found = run(capsys, [EXTRACTED, "tt_27", tmp_path / "run", "--settings", "loop", "--centre-mv", "-9.75",
                         "--span-mv", "4"])
    assert found["sweep.wrong_decisions"] > 0 and found["sweep.band_mv"] > 1
