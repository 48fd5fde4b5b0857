"""The settings check of the loop benches: its comparison on recorded figures, its reading of records, its decks,
and one whole run on the supply bench's stand-in modulator."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from poise_sigma.sizing import loop

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "supply_standin.spice"
STANDIN_VALUES = {"LOAD": "180k", "CURRENT": "20u", "EARLY_RISE": "1.0n", "EARLY_FALL": "1.0n",
                  "LATE_RISE": "1.5n", "LATE_FALL": "1.5n", "STEP_TIME": "1"}
specification = importlib.util.spec_from_file_location("settings_check", ROOT / "benches" / "settings_check.py")
settings_check = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settings_check)

SNDR = {"sndr_db": settings_check.SINE_TOLERANCES["sndr_db"]}


def agrees(bench, fine, tolerances):
    return all(row[-1] for row in settings_check.compare(bench, fine, tolerances))


# the review's recorded short-form figures, bench setting against reltol 1e-4

def test_the_schematic_at_the_default_reltol_fails():
    assert not agrees({"sndr_db": 52.3}, {"sndr_db": 64.0}, SNDR)


@pytest.mark.parametrize("bench, fine", [(65.2, 64.0), (59.4, 60.8)], ids=["tt_27", "ff_125"])
def test_the_extracted_modulator_passes(bench, fine):
    assert agrees({"sndr_db": bench}, {"sndr_db": fine}, SNDR)


# limits, in both orders

@pytest.mark.parametrize("first, second", [(60.0, 63.01), (63.01, 60.0)])
def test_just_past_three_db_fails(first, second):
    assert not agrees({"sndr_db": first, "thd_dbc": -60.0}, {"sndr_db": second, "thd_dbc": -60.0},
                      settings_check.SINE_TOLERANCES)
    assert not agrees({"sndr_db": 60.0, "thd_dbc": -first}, {"sndr_db": 60.0, "thd_dbc": -second},
                      settings_check.SINE_TOLERANCES)


@pytest.mark.parametrize("first, second", [(60.0, 62.99), (62.99, 60.0)])
def test_just_inside_three_db_passes(first, second):
    assert agrees({"sndr_db": first, "thd_dbc": -first}, {"sndr_db": second, "thd_dbc": -second},
                  settings_check.SINE_TOLERANCES)


def test_supply_tolerances_just_past_and_inside():
    inside = {"idd_ua": 17.0 * 1.0199, "feedback_spread_ns": 0.1 + 0.0499, "feedback_delay_ns": 1.2 - 0.499}
    past = {"idd_ua": 17.0 * 1.0201, "feedback_spread_ns": 0.1, "feedback_delay_ns": 1.2}
    fine = {"idd_ua": 17.0, "feedback_spread_ns": 0.1, "feedback_delay_ns": 1.2}
    assert agrees(inside, fine, settings_check.SUPPLY_TOLERANCES)
    assert not agrees(past, fine, settings_check.SUPPLY_TOLERANCES)
    assert not agrees(fine | {"feedback_spread_ns": 0.1501}, fine, settings_check.SUPPLY_TOLERANCES)
    assert not agrees(fine | {"idd_ua": 17.0 * (1 - 0.0201)}, fine, settings_check.SUPPLY_TOLERANCES)
    assert not agrees(fine | {"feedback_delay_ns": 1.7001}, fine, settings_check.SUPPLY_TOLERANCES)
    assert not agrees(fine | {"feedback_delay_ns": 0.6999}, fine, settings_check.SUPPLY_TOLERANCES)


@pytest.mark.parametrize("bench", [{}, {"sndr_db": math.nan}, {"sndr_db": "64"}])
def test_a_missing_or_unusable_figure_fails(bench):
    with pytest.raises(settings_check.CheckError):
        settings_check.compare(bench, {"sndr_db": 64.0}, SNDR)


def test_means_over_the_phases():
    runs = [{"sndr_db": 60.0}, {"sndr_db": 70.0}, {"sndr_db": 65.0}, {"sndr_db": 57.0}]
    assert settings_check.means(runs, SNDR) == {"sndr_db": pytest.approx(63.0)}
    with pytest.raises(settings_check.CheckError):
        settings_check.means([], SNDR)


# decisions

def test_first_difference():
    same = [0, 1, 1, 0, 1]
    assert settings_check.first_difference(same, same) == (None, 0)
    assert settings_check.first_difference(same, [0, 1, 0, 1, 1]) == (2, 2)
    assert settings_check.first_difference([0, 1, 0, 1, 1], same) == (2, 2)
    with pytest.raises(settings_check.CheckError):
        settings_check.first_difference(same, same[:-1])


def record(bits, period=50e-9, rise=35e-9, change=25.3e-9):
    """CLK on a 10 ps grid, and a DOUT that takes each bit `change` before the rising edge that reads it."""
    time = np.arange(0, rise + len(bits) * period - period / 2, 10e-12)
    since = (time - rise) % period
    clk = np.where(since < period / 2, 1.8, 0.0)
    index = np.clip(np.floor((time - rise + change) / period).astype(int), 0, len(bits) - 1)
    dout = 1.8 * np.array(bits)[index]
    return time, clk, dout


def test_each_bit_is_read_at_its_rising_edge():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    assert settings_check.decisions(*record(bits)).tolist() == bits


def test_a_dout_edge_at_the_rising_edge_fails():
    bits = [1, 0, 1, 0]
    with pytest.raises(settings_check.CheckError, match="mid-rail"):
        settings_check.decisions(*record(bits, change=0.0))


def test_a_record_without_clock_edges_fails():
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(settings_check.CheckError, match="no rising edge"):
        settings_check.decisions(time, np.zeros(50), np.zeros(50))


# records

def write(path, text):
    path.write_text(text)
    return path


GOOD = "time v(clk) v(dout)\n0 0 0\n1e-9 1.8 1.8\n2e-9 0 1.8\n"


def test_a_good_record_reads(tmp_path):
    time, clk, dout = settings_check.read_record(write(tmp_path / "record.txt", GOOD))
    assert time.tolist() == [0, 1e-9, 2e-9] and clk.tolist() == [0, 1.8, 0] and dout.tolist() == [0, 1.8, 1.8]


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("v(dout)", "v(feedback)"), "names the columns"),
    (GOOD[:-3], "cut short"),
    (GOOD.replace("1e-9 1.8 1.8", "1e-9 1.8 x"), "not a number"),
    (GOOD.replace("1e-9 1.8 1.8", "1e-9 1.8 nan"), "not finite"),
    (GOOD.replace("2e-9 0 1.8", "0.5e-9 0 1.8"), "goes back"),
    (GOOD.replace("2e-9 0 1.8\n", "2e-9 0\n"), "whole rows"),
    ("", "names the columns"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(settings_check.CheckError, match=message):
        settings_check.read_record(write(tmp_path / "record.txt", text))


def test_a_time_repeated_at_the_printed_resolution_reads(tmp_path):
    time, clk, dout = settings_check.read_record(write(tmp_path / "record.txt", GOOD.replace("2e-9", "1e-9")))
    assert time.tolist() == [0, 1e-9, 1e-9]


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(settings_check.CheckError, match="missing"):
        settings_check.read_record(tmp_path / "record.txt")


# decks

def test_the_supply_deck_at_both_settings():
    bench = settings_check.deck(ROOT / "benches" / "supply.sp", "modulator.spice", "ss_m40", "bench",
                                record="decision_record.txt")
    fine = settings_check.deck(ROOT / "benches" / "supply.sp", "modulator.spice", "ss_m40", "fine",
                               record="decision_record.txt")
    for text in (bench, fine):
        lines = text.split("\n")
        assert f".include {Path('modulator.spice').resolve()}" in lines
        assert ".temp -40" in lines and not any(line.startswith(".lib $PDK_ROOT") for line in lines)
        assert "set step_limit = 50n" in lines and ".option trtol=1" in lines
        assert lines[lines.index("wrdata decision_record.txt v(clk) v(dout)") - 3].startswith("tran ")
        assert lines.count("rusage all") == 1 and not any(line.startswith("rusage t") for line in lines)
    assert ".option reltol=1e-4" not in bench
    assert fine.split("\n").index(".option reltol=1e-4") == fine.split("\n").index(".control") - 1


def test_the_sine_deck_takes_its_phase():
    text = settings_check.deck(ROOT / "benches" / "sine.sp", "modulator.spice", "tt_27", "bench", phase_deg=90)
    assert ".param phase_deg=90" in text.split("\n") and "phase_deg=0" not in text
    assert text.count("wrdata ") == 1


@pytest.mark.parametrize("corner, setting", [("nokit_27", "bench"), ("tt_27", "coarse")])
def test_an_unknown_corner_or_setting_fails(corner, setting):
    with pytest.raises(settings_check.CheckError):
        settings_check.deck(ROOT / "benches" / "supply.sp", "modulator.spice", corner, setting)


def test_a_deck_with_two_includes_fails(tmp_path):
    text = (ROOT / "benches" / "supply.sp").read_text().replace(".include", ".include other.spice\n.include", 1)
    with pytest.raises(settings_check.CheckError, match="include"):
        settings_check.deck(write(tmp_path / "deck.sp", text), "modulator.spice", "tt_27", "bench")


def test_a_deck_without_its_phase_fails():
    with pytest.raises(settings_check.CheckError, match="phase_deg"):
        settings_check.deck(ROOT / "benches" / "supply.sp", "modulator.spice", "tt_27", "bench", phase_deg=90)


# short form's figures, against the sizing study's numpy loop

def numpy_bits(phase_deg):
    warmup, words, tone_bin = settings_check.sine_settings()
    frequency = tone_bin * settings_check.WORD_RATE_HZ / words
    chosen = loop.Loop(rin=200e3, rfb=202e3, c1=1.25e-12, r2=2e6, c2=5e-12, divider=1e6, decoupling=2e-12)
    sine = lambda t: 0.9 + 0.45 * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))  # noqa: E731
    # one more decision in front, as the deck's first rising edge takes DOUT before any decision
    return np.concatenate([[0], loop.simulate(chosen, (warmup + words) * 128, sine, start="zero").bits[0]])


def test_the_short_form_reads_the_tone_at_minus_six_dbfs():
    found = settings_check.sine_figures(numpy_bits(0))
    # -6 dBFS less the sinc3's droop of 0.04 dB at a 32nd of the word rate
    assert found["tone_dbfs"] == pytest.approx(-6.06, abs=0.15)
    assert found["sndr_db"] > 40 and found["thd_dbc"] < -40 and found["settle_words"] <= 8


def test_a_short_record_fails():
    with pytest.raises(settings_check.CheckError, match="decisions"):
        settings_check.sine_figures(numpy_bits(0)[:-1])


# earlier runs read again

def test_a_finished_run_of_the_same_deck_is_read_again(tmp_path):
    text = settings_check.deck(ROOT / "benches" / "sine.sp", "modulator.spice", "tt_27", "bench", phase_deg=90)
    log = "Total elapsed time (seconds) = 10.0 \nTotal analysis time (seconds) = 9.0 \n"
    write(tmp_path / "bench.sp", text.replace("* power-on", "* another comment"))
    write(tmp_path / "bench.out", log)
    assert settings_check.finished(text, tmp_path) == log
    assert settings_check.finished(text.replace("phase_deg=90", "phase_deg=180"), tmp_path) is None
    write(tmp_path / "bench.out", log + "Error: no such vector\n")
    with pytest.raises(settings_check.CheckError, match="failed"):
        settings_check.finished(text, tmp_path)
    write(tmp_path / "bench.out", "Total elapsed time (seconds) = 10.0 \n")
    with pytest.raises(settings_check.ngspice.SimulationError):
        settings_check.finished(text, tmp_path)


def test_no_earlier_run_is_none(tmp_path):
    assert settings_check.finished("* deck\n.end\n", tmp_path) is None


# one whole check

def test_the_supply_check_on_the_stand_in(tmp_path):
    text = STANDIN.read_text()
    for key, value in STANDIN_VALUES.items():
        text = text.replace(key, value)
    netlist = write(tmp_path / "standin.spice", text)
    lines, agree = settings_check.check("supply", netlist, "tt_27", tmp_path / "check")
    assert agree and lines[-1] == "SETTINGS AGREE"
    assert "first differing period none, 0 of 300 decisions differ" in lines[1]
    assert "idd_ua = 14.9" in lines[2]


# gain and linearity benches

def test_dc_tolerances_come_from_the_ci_window():
    assert settings_check.dc_tolerances("gain")["gain_error_pct"].limit == 0.27
    # 0.27 % of the gain over half of VDD between the inputs
    assert settings_check.dc_tolerances("linearity")["inl_pct"].limit == pytest.approx(0.135)


@pytest.mark.parametrize("first, second", [(0.5, 0.771), (0.771, 0.5)])
def test_gain_just_past_the_resolution_fails(first, second):
    assert not agrees({"gain_error_pct": first}, {"gain_error_pct": second}, settings_check.dc_tolerances("gain"))


@pytest.mark.parametrize("first, second", [(0.5, 0.769), (0.769, 0.5)])
def test_gain_just_inside_the_resolution_passes(first, second):
    assert agrees({"gain_error_pct": first}, {"gain_error_pct": second}, settings_check.dc_tolerances("gain"))


def test_the_gain_deck_at_reltol_1e4():
    text = settings_check.deck(ROOT / "benches" / "gain.sp", "modulator.spice", "ff_125", "fine")
    lines = text.split("\n")
    assert lines.index(".option reltol=1e-4") == lines.index(".control") - 1
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "alterparam fraction=0.75" in lines and lines.count("reset") == 1
    assert "wrdata dc_record_1.txt v(clk) v(dout) v(vin) v(vdd)" in lines
    assert "wrdata dc_record_2.txt v(clk) v(dout) v(vin) v(vdd)" in lines


def test_a_missing_dc_record_fails(tmp_path):
    with pytest.raises(settings_check.CheckError, match="missing"):
        settings_check.dc_figures("gain", tmp_path)


def test_dc_tolerances_without_a_resolution_fail(tmp_path):
    path = write(tmp_path / "values.toml", "[gain_bench.ci]\nsinc3_ratio = 128\n")
    with pytest.raises(settings_check.CheckError, match="resolution_pct"):
        settings_check.dc_tolerances("gain", path)
