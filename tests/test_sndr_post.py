"""The sndr bench's post script on a run of the deck and its d_cosim decimator around the ideal stand-in loop."""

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
