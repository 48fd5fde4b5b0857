"""The sndr bench's post script on a run of the deck and its d_cosim decimator around the ideal stand-in loop."""

import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import sinc3

import standins

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sndr_post.py"
PERIOD = 50e-9

sndr_post = standins.script("sndr_post")


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    """One run of the deck, copied by each test that changes it."""
    return standins.bench("sndr", tmp_path_factory.mktemp("sndr"))


@pytest.fixture
def run(recorded, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in (sndr_post.RECORD, sndr_post.WORDS):
        shutil.copy(recorded / name, folder / name)
    return folder


def post(folder, *options, **environment):
    """The script on the folder; the stand-in has no kit devices, so the numpy loop is left out unless options say
    otherwise."""
    arguments = [] if "SIGNOFF_DIR" in environment else ["--folder", str(folder)]
    arguments += list(options) or ["--no-model"]
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, **environment))
    return done.returncode, ngspice.figures(done.stdout), done.stderr


def failure(folder):
    code, found, message = post(folder)
    assert code == 1 and not found
    return message


# records written again

def write_words(path, rises, words, width=sinc3.WORD_BITS):
    """A VCD as ngspice's eprvcd writes it: STROBE high for one period from each rise, each word (a number, or a
    string of its bits) from its rise."""
    codes = ["!"] + [chr(ord("#") + bit) for bit in range(width)]
    names = ["strobe"] + [f"word{bit}" for bit in reversed(range(width))]
    lines = ["$date today $end", "$version ngspice $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip(codes, names)]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes] + ["$end"]
    events = {}
    for rise, word in zip(rises, words):
        start, end = round(rise * 1e12), round((rise + PERIOD) * 1e12)
        bits = word if isinstance(word, str) else format(word, f"0{width}b")
        events.setdefault(start, []).extend(["1!"] + [f"{bit}{code}" for bit, code in zip(bits, codes[1:])])
        events.setdefault(end, []).append("0!")
    for moment in sorted(events):
        lines += [f"#{moment}"] + events[moment]
    Path(path).write_text("\n".join(lines) + "\n")


def rewrite_record(path, change):
    """The record with its columns passed through change(columns) and written back in wrdata's layout."""
    columns = list(ngspice.read_vectors(path, sndr_post.COLUMNS))
    columns = change(columns)
    header = " ".join(["time", *sndr_post.COLUMNS])
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")


def reset_falling_at(columns, moment):
    """RESET high up to the moment and low from it: two rows at the moment, the first high and the second low."""
    time = columns[0]
    index = int(np.searchsorted(time, moment))
    columns = [np.insert(column, index, [np.interp(moment, time, column)] * 2) for column in columns]
    columns[0][index:index + 2] = moment
    columns[3] = np.where(np.arange(columns[0].size) <= index, columns[4], 0.0)
    return columns


def ended_at_last_edge(columns, keep_edge):
    """The record up to the row that takes CLK above VDD/2 at its last rising edge, or up to the row before."""
    above = columns[1] >= columns[4] / 2
    last = np.flatnonzero(~above[:-1] & above[1:])[-1] + 1
    end = last + 1 if keep_edge else last
    return [column[:end] for column in columns]


def last_period_repeated(columns):
    """The record with the rows of its last period copied one period later."""
    tail = columns[0] > columns[0][-1] - PERIOD
    repeated = [column[tail] for column in columns]
    repeated[0] = repeated[0] + PERIOD
    return [np.concatenate(pair) for pair in zip(columns, repeated)]


# the run as recorded

def test_recorded_run_matches(run):
    code, found, message = post(run)
    assert code == 0, message
    assert found["decimated_words"] == [40]
    assert found["word_mismatches"] == [0]
    assert "first_mismatch_word" not in found


def test_signoff_folder_from_environment(run):
    code, found, message = post(None, SIGNOFF_DIR=str(run))
    assert code == 0, message
    assert found["word_mismatches"] == [0]


def test_rewritten_words_read_alike(run):
    """The test's VCD writer gives the script the same words as ngspice's file, so the changes below are the
    only differences."""
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    write_words(run / sndr_post.WORDS, rises, words)
    assert sndr_post.read_words(run / sndr_post.WORDS) == (pytest.approx(rises, abs=1e-12), words)
    assert post(run)[1]["word_mismatches"] == [0]


def test_words_span_the_scale(run):
    """Fill words aside, the sine of half the full scale gives words well inside 0 to 2^21."""
    words = sndr_post.read_words(run / sndr_post.WORDS)[1][sinc3.FILL_WORDS:]
    assert 0.1 * sinc3.FULL_SCALE < min(words) < 0.3 * sinc3.FULL_SCALE
    assert 0.7 * sinc3.FULL_SCALE < max(words) < 0.9 * sinc3.FULL_SCALE


# one word, one bit or one period wrong

@pytest.mark.parametrize("index, change", [(5, 1), (17, -1), (0, 1), (39, 1)])
def test_word_off_by_one_lsb(run, index, change):
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    words[index] += change
    write_words(run / sndr_post.WORDS, rises, words)
    code, found, message = post(run)
    assert code == 0, message
    assert found["word_mismatches"] == [1]
    assert found["first_mismatch_word"] == [index]


@pytest.mark.parametrize("changes", [{7: 1, 23: 1000}, {7: 1000, 23: 1}, {0: -3, 39: 1}])
def test_two_words_wrong(run, changes):
    """Unequal errors in either order: the earlier word is reported, not the larger error."""
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    for index, change in changes.items():
        words[index] += change
    write_words(run / sndr_post.WORDS, rises, words)
    code, found, message = post(run)
    assert code == 0, message
    assert found["word_mismatches"] == [2]
    assert found["first_mismatch_word"] == [min(changes)]


@pytest.mark.parametrize("shift", [PERIOD, -PERIOD])
def test_bitstream_shifted_one_period(run, shift):
    """DOUT read one period early or late, as a decimator on the wrong edge count would see it."""
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, np.interp(time - shift, time, dout), reset, vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    code, found, message = post(run)
    assert code == 0, message
    assert found["word_mismatches"][0] >= 30


def test_strobe_one_period_late(run):
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    write_words(run / sndr_post.WORDS, [rise + PERIOD for rise in rises], words)
    assert "not within the period after its last bit" in failure(run)


@pytest.mark.parametrize("index", [0, 17, 39])
@pytest.mark.parametrize("delay, inside", [
    (-1e-12, False),
    (1e-12, True),
    (PERIOD - 1e-12, True),
    (PERIOD + 1e-12, False),
])
def test_strobe_at_the_ends_of_its_period(run, index, delay, inside):
    """One word's STROBE moved to its last bit's edge plus the delay. The VCD rounds to 1 ps, which keeps each
    time at least 0.5 ps on its side of the edge or of the period's end."""
    edges, _ = sndr_post.read_bits(run / sndr_post.RECORD)
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    rises[index] = edges[(index + 1) * sinc3.RATIO - 1] + delay
    write_words(run / sndr_post.WORDS, rises, words)
    if inside:
        code, found, message = post(run)
        assert code == 0, message
        assert found["word_mismatches"] == [0]
    else:
        assert f"word {index} came at" in failure(run)


@pytest.mark.parametrize("delay", [0.0, PERIOD], ids=["at the edge", "a period after it"])
def test_strobe_on_the_ends_of_its_period(run, delay):
    """STROBE exactly at its last bit's edge or exactly one period after it is out of the period. The VCD holds whole
    picoseconds, so the case takes the first word whose time lands on that grid as the script reads it back."""
    edges, _ = sndr_post.read_bits(run / sndr_post.RECORD)
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    moments = [edges[(index + 1) * sinc3.RATIO - 1] + delay for index in range(len(words))]
    on_grid = [index for index, moment in enumerate(moments) if round(moment * 1e12) * 1e-12 == moment]
    assert on_grid, "no word's time lies on the VCD's grid"
    index = on_grid[0]
    rises[index] = moments[index]
    write_words(run / sndr_post.WORDS, rises, words)
    assert f"word {index} came at" in failure(run)


# missing, cut short or garbled

@pytest.mark.parametrize("name", ["RECORD", "WORDS"])
def test_missing_file(run, name):
    os.remove(run / getattr(sndr_post, name))
    assert "is missing" in failure(run)


def test_record_cut_mid_line(run):
    path = run / sndr_post.RECORD
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert "cut short" in failure(run)


def test_record_cut_at_a_line(run):
    path = run / sndr_post.RECORD
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert "not the 5120 of 40 words" in failure(run)


@pytest.mark.parametrize("repeated, keep_edge, bits", [
    (False, True, 5120),
    (False, False, 5119),
    (True, True, 5121),
    (True, False, 5120),
])
def test_record_one_bit_off(run, repeated, keep_edge, bits):
    """The record, or the record with its last period repeated, ended at the row of its last rising edge of CLK or
    one row before it."""
    def change(columns):
        return ended_at_last_edge(last_period_repeated(columns) if repeated else columns, keep_edge)

    rewrite_record(run / sndr_post.RECORD, change)
    if bits == 40 * sinc3.RATIO:
        code, found, message = post(run)
        assert code == 0, message
        assert found["word_mismatches"] == [0]
    else:
        assert f"holds {bits} bits after the reset, not the 5120 of 40 words" in failure(run)


def test_record_garbled(run):
    path = run / sndr_post.RECORD
    lines = path.read_text().split("\n")
    fields = lines[1000].split()
    fields[2] = "1.7x"
    lines[1000] = " ".join(fields)
    path.write_text("\n".join(lines))
    assert "not a number" in failure(run)


def test_words_cut_short(run):
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    write_words(run / sndr_post.WORDS, rises[:30], words[:30])
    assert "holds 30 words, not 40" in failure(run)


@pytest.mark.parametrize("change, count", [("first left out", 39), ("last left out", 39), ("one more before", 41),
                                           ("one more after", 41)])
def test_words_one_off(run, change, count):
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    spacing = sinc3.RATIO * PERIOD
    rises, words = {
        "first left out": (rises[1:], words[1:]),
        "last left out": (rises[:-1], words[:-1]),
        "one more before": ([rises[0] - spacing, *rises], [words[0], *words]),
        "one more after": ([*rises, rises[-1] + spacing], [*words, words[-1]]),
    }[change]
    write_words(run / sndr_post.WORDS, rises, words)
    assert f"holds {count} words, not 40" in failure(run)


def test_words_cut_mid_header(run):
    path = run / sndr_post.WORDS
    text = path.read_text()
    path.write_text(text[: text.index("$enddefinitions") - 5])
    assert failure(run)


@pytest.mark.parametrize("token", ["2!", "1?", "#12x", "$bogus"])
def test_words_garbled(run, token):
    path = run / sndr_post.WORDS
    path.write_text(path.read_text() + token + "\n")
    assert "cannot read" in failure(run)


def test_unknown_bit_in_a_word(run):
    rises, words = sndr_post.read_words(run / sndr_post.WORDS)
    bits = format(words[3], "022b")
    words[3] = bits[:10] + "x" + bits[11:]
    write_words(run / sndr_post.WORDS, rises, words)
    assert "not 0 or 1" in failure(run)


def test_words_missing_a_node(run):
    path = run / sndr_post.WORDS
    lines = [line for line in path.read_text().split("\n") if not line.endswith(" word0 $end")]
    path.write_text("\n".join(lines))
    assert failure(run)


def test_supply_moves(run):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, reset, vdd + 2e-3 * (time > 100e-6)]

    rewrite_record(run / sndr_post.RECORD, change)
    assert "VDD moves by 2 mV" in failure(run)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, inside", [(0.999e-3, True), (1.001e-3, False)])
def test_supply_step_at_the_limit(run, sign, step, inside):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, reset, vdd + sign * step * (time > 100e-6)]

    rewrite_record(run / sndr_post.RECORD, change)
    if inside:
        code, found, message = post(run)
        assert code == 0, message
        assert found["word_mismatches"] == [0]
    else:
        assert "VDD moves by 1 mV" in failure(run)


@pytest.mark.parametrize("supply", [0.0, -1.8])
def test_supply_at_or_below_zero(run, supply):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, reset, np.full_like(vdd, supply)]

    rewrite_record(run / sndr_post.RECORD, change)
    assert f"VDD is {supply:g} V" in failure(run)


def test_dout_at_mid_rail(run):
    """DOUT held at VDD/2 from 1 us on: no bit can be read there."""
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, np.where(time > 1e-6, vdd / 2, dout), reset, vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    assert "too near mid-rail" in failure(run)


# reset

def test_reset_never_falls(run):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, np.full_like(reset, vdd[0]), vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    assert "RESET falls 0 times" in failure(run)


def test_reset_starts_low(run):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, np.zeros_like(reset), vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    assert "never reset" in failure(run)


def test_reset_falling_at_a_clock_edge(run):
    """RESET falling 2 ns before the second rising edge of CLK (85 ns) leaves the first bit unclear."""
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, np.where(time < 83e-9, vdd, 0.0), vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    assert "of the fall of RESET" in failure(run)


@pytest.mark.parametrize("edge, side", [(0, 1), (1, -1)], ids=["after the first edge", "before the second edge"])
@pytest.mark.parametrize("clearance, inside", [(4.99e-9, False), (5.01e-9, True)])
def test_reset_clearance_at_the_limit(run, edge, side, clearance, inside):
    """RESET falling just under or just over 5 ns after the first rising edge of CLK (35.05 ns), which the decimator
    does not take, or before the second (85.05 ns), its first bit."""
    path = run / sndr_post.RECORD
    time, clk, _, _, vdd = ngspice.read_vectors(path, sndr_post.COLUMNS)
    moment = ngspice.rising_edges(time, clk, vdd[0])[edge] + side * clearance
    rewrite_record(path, lambda columns: reset_falling_at(columns, moment))
    if inside:
        code, found, message = post(run)
        assert code == 0, message
        assert found["word_mismatches"] == [0]
    else:
        assert "of the fall of RESET" in failure(run)


@pytest.mark.parametrize("high, falls, rises", [
    (lambda time: (time < 60e-9) | ((time > 100e-6) & (time < 101e-6)), 2, 1),
    (lambda time: (time < 60e-9) | (time > 200e-6), 1, 1),
    (lambda time: (time < 60e-9) | (time == time[-1]), 1, 1),
], ids=["falls twice", "rises again", "rises at the last row"])
def test_reset_not_one_fall(run, high, falls, rises):
    def change(columns):
        time, clk, dout, reset, vdd = columns
        return [time, clk, dout, np.where(high(time), vdd, 0.0), vdd]

    rewrite_record(run / sndr_post.RECORD, change)
    assert f"RESET falls {falls} times and rises {rises} times" in failure(run)


# forms of the record

@pytest.mark.parametrize("entry, expected", [
    ("[sndr_bench]\nwarmup_words = 8\nwords = 32\ntone_bin = 1\n", (8, 32, 1)),
    ("[sndr_bench]\nwarmup_words = 0\nwords = 64\ntone_bin = 8\n", (0, 64, 8)),
])
def test_form(tmp_path, entry, expected):
    path = tmp_path / "values.toml"
    path.write_text(entry)
    assert tuple(sndr_post.form("short", path)) == expected
    assert sndr_post.word_count(path) == sum(expected[:2])


@pytest.mark.parametrize("entry", [
    "[gain_bench]\nwords = 32\n",
    "[sndr_bench]\nwords = 32\ntone_bin = 1\n",
    "[sndr_bench]\nwarmup_words = 8\nwords = 32\n",
    "[sndr_bench]\nwarmup_words = 8\nwords = 32.0\ntone_bin = 1\n",
    "[sndr_bench]\nwarmup_words = true\nwords = 32\ntone_bin = 1\n",
    "[sndr_bench]\nwarmup_words = -1\nwords = 32\ntone_bin = 1\n",
    "[sndr_bench]\nwarmup_words = 0\nwords = 2\ntone_bin = 1\n",
    "[sndr_bench]\nwarmup_words = 8\nwords = 32\ntone_bin = 0\n",
    # bin 5 of 32 words lies at 24.4 kHz, past the 20 kHz band
    "[sndr_bench]\nwarmup_words = 8\nwords = 32\ntone_bin = 5\n",
])
def test_form_refuses(tmp_path, entry):
    path = tmp_path / "values.toml"
    path.write_text(entry)
    with pytest.raises(sndr_post.PostError):
        sndr_post.form("short", path)


def test_forms_of_the_plan():
    """The short form of the values file and the long form of the sizing study, with the tone of each."""
    short, long = sndr_post.form("short"), sndr_post.form("long")
    assert tuple(short) == (8, 32, 1) and short.band_bins == 4
    assert short.tone_hz == pytest.approx(4882.8125)
    assert tuple(long) == (8, 256, 7) and long.band_bins == 32
    assert long.tone_hz == pytest.approx(4272.4609375)
    with pytest.raises(sndr_post.PostError):
        sndr_post.form("medium")


# VCD reading

def test_timescale():
    assert sndr_post.timescale("1 ps") == pytest.approx(1e-12)
    assert sndr_post.timescale("10ns") == pytest.approx(1e-8)
    for text in ("ps", "1 parsec", "one ps"):
        with pytest.raises(sndr_post.PostError):
            sndr_post.timescale(text)


# spectrum and the numpy loop

def test_recorded_run_figures(run):
    """The stand-in loop is ideal: its tone at -6.06 dBFS (half scale less the sinc3's 0.04 dB droop), settled
    once the sinc3 has filled."""
    code, found, message = post(run)
    assert code == 0, message
    assert found["tone_dbfs"][0] == pytest.approx(-6.06, abs=0.01)
    assert found["sndr_db"][0] > 100
    assert found["thd_dbc"][0] == pytest.approx(-found["sndr_db"][0])
    assert found["settle_words"] == [sinc3.FILL_WORDS]
    assert "model_gap_db" not in found


def model_run(sndr_db, thd_dbc, noise_above_band):
    return {"sndr_db": sndr_db, "thd_dbc": thd_dbc, "noise_above_band": noise_above_band}


THREE_RUNS = [model_run(58.0, -74.0, 1e-8), model_run(64.0, -71.0, 4e-8), model_run(62.0, -78.0, 2e-8)]
FOUR_RUNS = [*THREE_RUNS, model_run(62.5, -72.0, 8e-8)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_gaps_of_three_runs(order):
    """SNDR of 58, 64 and 62 dB: least 58, most 64, median 62. THD of -74, -71 and -78 dBc: median -74, which is not
    the THD of the run of median SNDR. Noise of 1, 4 and 2 (times 1e-8): median 2e-8. A bench of 55 dB and 2e-7
    lies 3 dB under the least run and 10 dB over the median noise. No median here equals its mean."""
    found = sndr_post.gaps(model_run(55.0, -60.0, 2e-7), [THREE_RUNS[index] for index in order])
    assert found == pytest.approx({"model_gap_db": 3.0, "noise_gap_db": 10.0, "model_sndr_least_db": 58.0,
                                   "model_sndr_most_db": 64.0, "model_sndr_median_db": 62.0,
                                   "model_thd_median_dbc": -74.0}, abs=1e-12)


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_gaps_of_four_runs(order):
    """An even count takes the mean of the middle two: SNDR of 58, 62, 62.5 and 64 dB has its median at 62.25, THD
    of -78, -74, -72 and -71 dBc at -73, and noise of 1, 2, 4 and 8 (times 1e-8) at 3e-8, which a bench noise of
    3e-7 lies 10 dB over."""
    found = sndr_post.gaps(model_run(55.0, -60.0, 3e-7), [FOUR_RUNS[index] for index in order])
    assert found == pytest.approx({"model_gap_db": 3.0, "noise_gap_db": 10.0, "model_sndr_least_db": 58.0,
                                   "model_sndr_most_db": 64.0, "model_sndr_median_db": 62.25,
                                   "model_thd_median_dbc": -73.0}, abs=1e-12)


def test_the_numpy_loop_needs_a_corner(run):
    code, found, message = post(run, "--netlist", str(ROOT / "build" / "extracted" / "modulator.spice"))
    assert code == 1 and not found
    assert "needs a corner" in message


def test_an_unknown_corner_fails(run):
    code, found, message = post(run, "--corner", "nokit_27")
    assert code == 1 and not found
    assert "no corner 'nokit_27'" in message


def test_a_missing_netlist_fails(run):
    """Under signoff the netlist is the run folder's cells.spice, which this folder lacks."""
    code, found, message = post(None, "--form", "short", SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt_27")
    assert code == 1 and not found
    assert "cells.spice is missing" in message


def test_words_written(run, tmp_path):
    path = tmp_path / "words.txt"
    code, _, message = post(run, "--no-model", "--write-words", str(path))
    assert code == 0, message
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# Decimated words of the sndr bench's short form")
    assert [int(line) for line in lines[1:] if line] == sndr_post.read_words(run / sndr_post.WORDS)[1]


def test_a_crossing_of_the_study_is_a_corner():
    corner = sndr_post.corner_of("ss_m40_1v62")
    assert (corner.process, corner.temperature, corner.vdd, corner.res) == ("ss", -40, 1.62, "high")
    assert sndr_post.corner_of("tt_27").vdd == 1.8
