"""The corner header against signoff's own, and the corners of a limits file."""

import os
import re
from pathlib import Path

import pytest

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "tests" / "fixtures" / "signoff_headers.sp"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
# The samples were written with the kit under this root.
SAMPLE_ROOT = "/opt/pdk/"


def samples():
    """{title: the sample's .param, .include and .temp lines}, the kit's root moved to this machine's."""
    found = {}
    for block in re.split(r"(?m)^(?=\* run at )", SAMPLES.read_text())[1:]:
        title, *lines = block.strip().split("\n")
        found[title] = [line.strip().replace(SAMPLE_ROOT, os.environ["PDK_ROOT"].rstrip("/") + "/")
                        for line in lines if line.startswith((".param", ".include", ".option", ".temp"))]
    return found


@pytest.mark.parametrize("title, process, temperature, res, cap", [
    ("* run at tt, 1.8 V, 27 C", "tt", 27, None, None),
    ("* run at ss, 1.8 V, -40 C, res high, cap high", "ss", -40, "high", "high"),
    ("* run at ff, 1.8 V, 125 C, res low, cap low", "ff", 125, "low", "low"),
])
def test_header_matches_signoff_line_for_line(title, process, temperature, res, cap):
    expected = samples()[title]
    assert len(expected) == 20
    assert ngspice.corner_header(process, temperature, res, cap).strip().split("\n") == expected


def test_swapped_settings_give_another_header():
    high = ngspice.corner_header("ss", -40, "high", "high")
    assert high != ngspice.corner_header("ss", -40, "low", "low")
    assert "res_nom" not in high and "cap_nom" not in high and "typical" not in high
    assert ngspice.corner_header("ss", -40) != high


@pytest.mark.parametrize("process, res, cap, message", [
    ("nokit", None, None, "process"),
    ("tt", "nokit", "high", "res"),
    ("ss", "high", "nokit", "cap"),
    ("ss", "high", None, "together"),
    ("ff", None, "low", "together"),
])
def test_bad_names_raise(process, res, cap, message):
    with pytest.raises(ValueError, match=message):
        ngspice.corner_header(process, 27, res, cap)


@pytest.mark.parametrize("missing", ["res_nom", "cap_nom", "res_typical__cap_typical"])
def test_a_library_without_a_passive_setting_to_swap_fails(missing, monkeypatch):
    lines = list(ngspice.library_section(ngspice.kit_root() / ngspice.LIBRARY, "ss"))
    kept = [line for line in lines if missing not in line]
    assert len(kept) < len(lines)
    monkeypatch.setattr(ngspice, "library_section", lambda path, section: kept)
    with pytest.raises(ngspice.SimulationError, match=missing):
        ngspice.corner_header("ss", -40, "high", "high")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.corner_header("tt", 27)


def test_corners_of_the_modulator():
    found = {corner.name: corner for corner in ngspice.corners(LIMITS)}
    assert list(found) == [f"{process}_{temperature}" for process in ("tt", "ss", "ff")
                           for temperature in ("m40", "27", "125")]
    assert found["ss_m40"] == ngspice.Corner("ss_m40", "ss", -40.0, 1.8, "high", "high")
    assert found["ff_125"] == ngspice.Corner("ff_125", "ff", 125.0, 1.8, "low", "low")
    assert found["tt_27"].header() == ngspice.corner_header("tt", 27)


@pytest.mark.parametrize("text, message", [
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.8\n", "missing \\['temp'\\]"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nhbt = 'wcs'\n", "unknown \\['hbt'\\]"),
    ("[[corner]]\nname = 'a'\nprocess = 'nokit'\nvdd = 1.8\ntemp = 27\n", "process"),
    ("[[corner]]\nname = 'a'\nprocess = 'ss'\nvdd = 1.8\ntemp = 27\nres = 'high'\n", "together"),
    ("[[corner]\nname = 'a'\n", "Expected"),
])
def test_bad_limits_file_fails(text, message, tmp_path):
    path = tmp_path / "bad.limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        ngspice.corners(path)


def test_usage_reads_rusage_lines():
    log = "Total analysis time (seconds) = 0.5725\n\nTotal elapsed time (seconds) = 0.576 \n"
    assert ngspice.usage(log) == (0.576, 0.5725)
    with pytest.raises(ngspice.SimulationError):
        ngspice.usage("Total analysis time (seconds) = 0.5725\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.usage(log.replace("0.576", "fast"))


def test_a_deck_prepared_without_models_loads_no_kit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include cells.spice\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    "R1 a 0 1k\n.end\n")
    with_models = ngspice.prepare(deck, tmp_path / "cells.spice").split("\n")
    without = ngspice.prepare(deck, tmp_path / "cells.spice", models=False).split("\n")
    assert ngspice.kit_models("tt") in with_models and not any(line.startswith(".lib") for line in without)
    assert [line for line in with_models if line != ngspice.kit_models("tt")] == without
