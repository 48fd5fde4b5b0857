"""The sndr bench's runs outside signoff: decks of the long form and of finer settings, and the written outputs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sndr_runs  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "modulator.spice"


def line(text, pattern):
    found = re.findall(pattern, text, flags=re.M)
    assert len(found) == 1, (pattern, found)
    return found[0]


def test_stop_times_by_hand():
    """The last bit's edge is 35 ns + 128 x words x 50 ns; the run ends 10 ns later."""
    assert sndr_runs.stop_us(sndr_runs.sndr_post.form("short")) == pytest.approx(35e-3 + 40 * 128 * 0.05 + 10e-3)
    assert sndr_runs.stop_us(sndr_runs.sndr_post.form("short")) == pytest.approx(256.045)
    assert sndr_runs.stop_us(sndr_runs.sndr_post.form("long")) == pytest.approx(1689.645)


def test_short_form_deck_is_the_bench(tmp_path):
    text = sndr_runs.deck("tt_27", NETLIST, "short", folder=tmp_path)
    assert line(text, r"^set stop = (.*)$") == "256.045u"
    assert line(text, r"^set step_limit = (.*)$") == "50n"
    assert float(line(text, r"^\.param tone_hz=(.*)$")) == pytest.approx(4882.8125, abs=1e-9)
    assert not re.search(r"(?m)^\.option reltol", text)
    assert line(text, r"^\.include (.*modulator\.spice)$") == str(NETLIST)


def test_long_form_deck(tmp_path):
    text = sndr_runs.deck("ss_m40", NETLIST, "long", folder=tmp_path)
    assert line(text, r"^set stop = (.*)$") == "1689.645u"
    assert float(line(text, r"^\.param tone_hz=(.*)$")) == pytest.approx(7 * 20e6 / 128 / 256, abs=1e-9)
    assert line(text, r"^\.temp (.*)$") == "-40"


def test_finer_deck(tmp_path):
    """Ten times finer than the bench's own 50 ns step limit and ngspice's default reltol of 1e-3."""
    text = sndr_runs.deck("tt_27", NETLIST, "short", finer=True, folder=tmp_path)
    assert line(text, r"^set step_limit = (.*)$") == "5n"
    assert line(text, r"^\.option reltol=(.*)$") == "0.0001"


@pytest.mark.parametrize("old, new, form, message", [
    ("set stop = 256.045u", "set stop = 250u", "short", "not the short form's"),
    (".param tone_hz=4882.8125\n", "", "long", "the tone once, not 0"),
])
def test_a_changed_deck_fails(old, new, form, message, tmp_path, monkeypatch):
    changed = tmp_path / "sndr.sp"
    text = sndr_runs.DECK.read_text()
    assert old in text
    changed.write_text(text.replace(old, new))
    monkeypatch.setattr(sndr_runs, "DECK", changed)
    with pytest.raises(sndr_runs.RunError, match=message):
        sndr_runs.deck("tt_27", NETLIST, form, folder=tmp_path / "run")


def test_unknown_corner_fails(tmp_path, capsys):
    assert sndr_runs.main([str(tmp_path), "--corners", "nokit_27"]) == 2
    assert "no corner nokit_27" in capsys.readouterr().err


# outputs

def result(sndr_db):
    return {"sndr_db": sndr_db, "thd_dbc": -sndr_db - 1, "tone_dbfs": -6.03, "settle_words": 4,
            "model_sndr_least_db": 60.0, "model_sndr_most_db": 70.0, "model_sndr_median_db": 65.0,
            "model_thd_median_dbc": -66.0, "model_gap_db": 0.0, "noise_gap_db": -1.25, "elapsed_s": 400.0,
            "words": [], "runs": []}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_least_sndr(order, tmp_path, monkeypatch):
    drawn = []
    monkeypatch.setattr(sndr_runs, "spectrum_plot", lambda path, corner, *rest: drawn.append(corner))
    results = dict(list({"tt_27": result(66.0), "ss_m40": result(61.5), "ff_125": result(63.0)}.items())[::order])
    assert sndr_runs.write_outputs(tmp_path, results, "long", ["x"]) == ["tt_27", "ss_m40"]
    assert drawn == ["tt_27", "ss_m40"]
    text = (tmp_path / "sndr_long.rst").read_text()
    assert text.startswith(".. Written by python3 benches/sndr_runs.py x at commit ")
    assert "     - 61.5\n" in text and "     - 60.0 to 70.0 (65.0)\n" in text and "     - -1.25\n" in text


def test_worst_corner_at_tt_27_draws_one_spectrum(tmp_path, monkeypatch):
    drawn = []
    monkeypatch.setattr(sndr_runs, "spectrum_plot", lambda path, corner, *rest: drawn.append(corner))
    results = {"tt_27": result(60.0), "ff_125": result(63.0)}
    assert sndr_runs.write_outputs(tmp_path, results, "long", ["x"]) == ["tt_27"]
    assert drawn == ["tt_27"]
