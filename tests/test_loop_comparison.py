"""The loop comparison: the extracted loop's devices, their R and C at a corner, and the numpy loop's figures."""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import dc
from poise_sigma.sizing.loop import Loop
from test_mim_unit import hand_ff, setting
from test_passives import hand_body_ff
from test_resistor_pair import CONTINUOUS, device_model, hand_resistance, kit_globals

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_comparison  # noqa: E402

STANDIN = Path(__file__).parent / "cases" / "loop_comparison_standin.spice"
EXTRACTED = ROOT / "build" / "extracted" / "modulator.spice"
CORNERS = {corner.name: corner for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml")}

# Both sides evaluate the kit's own expressions, so they agree to a few ppm; a lost segment, a swapped part or
# a unit off by a factor shows far outside 0.1 %. Every comparison of farads sets abs=0, because pytest.approx
# otherwise passes anything within 1e-12.
TOLERANCE = 0.001


@pytest.fixture(scope="module")
def kit():
    return kit_globals(), *device_model((CONTINUOUS / "models_resistors.spice").read_text())


def variant(tmp_path, old, new):
    """A copy of the stand-in with one line changed or, with new None, taken out."""
    text = STANDIN.read_text()
    assert text.count(old + "\n") == 1, old
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old + "\n", "" if new is None else new + "\n"))
    return path


# the netlist

def test_standin_reads_as_the_loop():
    loop = loop_comparison.extracted(STANDIN)
    names = {name: [device.name for device in path] for name, path in loop.chains.items()}
    assert names == {"rin": ["X2", "X3"], "rfb": ["X4", "X5"], "r2": ["X6", "X7"], "divider_high": ["X8"],
                     "divider_low": ["X9"]}
    assert loop.chains["divider_low"][0].parameters == {"l": 34.0}
    assert {net: len(found) for net, found in loop.mims.items()} == {"x": 1, "y": 3, "vcm": 2}
    assert loop.wiring == pytest.approx({"x": 7e-15, "y": 9e-15, "vcm": 3e-15}, rel=1e-12, abs=0)


def test_a_chain_is_ordered_from_its_first_end(tmp_path):
    """R2 written from Y to X still runs from X, and each segment keeps its own orientation in the deck."""
    path = variant(tmp_path, "X6 x r2_middle VSS sky130_fd_pr__res_xhigh_po_0p69 l=40",
                   "X6 r2_middle x VSS sky130_fd_pr__res_xhigh_po_0p69 l=40")
    loop = loop_comparison.extracted(path)
    assert [device.name for device in loop.chains["r2"]] == ["X6", "X7"]
    text, _ = loop_comparison.include(loop)
    assert "X6 middle_3_1 high_3 0 sky130_fd_pr__res_xhigh_po_0p69 l=40" in text
    assert "X7 middle_3_1 low_3 0 sky130_fd_pr__res_xhigh_po_0p69 l=40" in text


def test_extracted_modulator_holds_the_drawn_loop():
    drawn = tomllib.loads((ROOT / "poise_sigma" / "sizing" / "values.toml").read_text())["drawn"]
    loop = loop_comparison.extracted(EXTRACTED)
    lengths = {name: [device.parameters["l"] for device in path] for name, path in loop.chains.items()}
    assert lengths["rin"] == pytest.approx([drawn["rin_segment_length_um"]] * drawn["rin_rfb_segments"], abs=0.01)
    assert lengths["rfb"] == pytest.approx([drawn["rfb_segment_length_um"]] * drawn["rin_rfb_segments"], abs=0.01)
    assert lengths["r2"] == pytest.approx([drawn["r2_segment_length_um"]] * drawn["r2_segments"], abs=0.01)
    counts = {net: len(found) for net, found in loop.mims.items()}
    assert counts == {"x": drawn["c1_units"], "y": drawn["c2_units"], "vcm": drawn["decoupling_units"]}


@pytest.mark.parametrize("old, message", [
    ("X4 feedback rfb_middle VSS sky130_fd_pr__res_xhigh_po_5p73 l=66", "rfb_middle joins 1"),
    ("X9 VCM VSS VSS sky130_fd_pr__res_xhigh_po_0p69", "no resistor for divider_low"),
    ("X11 x VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "no MiM capacitor on X"),
])
def test_a_missing_device_fails(old, message, tmp_path):
    with pytest.raises(loop_comparison.ComparisonError, match=message):
        loop_comparison.extracted(variant(tmp_path, old, None))


@pytest.mark.parametrize("old, new, message", [
    ("X2 VIN rin_middle VSS sky130_fd_pr__res_xhigh_po_5p73 l=60",
     "X2 VIN rin_middle VSS sky130_fd_pr__res_xhigh_po_5p73 l=sixty", "cannot read"),
    ("X3 rin_middle x VSS sky130_fd_pr__res_xhigh_po_5p73 l=60",
     "X3 rin_middle x sky130_fd_pr__res_xhigh_po_5p73 l=60", "2 nets, not 3"),
    ("X8 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p69 l=30", "X8 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p69",
     "no l"),
    ("X8 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p69 l=30", "X8 VDD VCM VSS sky130_fd_pr__res_xhigh_po_0p69 l=30 m=2",
     "multiplied"),
    ("X5 rfb_middle x VSS sky130_fd_pr__res_xhigh_po_5p73 l=66",
     "X5 rfb_middle x VDD sky130_fd_pr__res_xhigh_po_5p73 l=66", "body on vdd"),
    ("X5 rfb_middle x VSS sky130_fd_pr__res_xhigh_po_5p73 l=66",
     "X5 rfb_middle y VSS sky130_fd_pr__res_xhigh_po_5p73 l=66", "FEEDBACK and Y"),
    ("X12 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X12 y x sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
     "not from X, Y or VCM"),
    ("Cw3 VCM VSS 3e-15", "Cw3 VCM VSS", "two nets and a value"),
    ("Cw3 VCM VSS 3e-15", "Cw3 VCM VSS 3f", "cannot read"),
    ("Cw3 VCM VSS 3e-15", "Rw3 VCM VSS 12.5", "wire resistance"),
    (".ends modulator", "", "no whole subcircuit"),
])
def test_a_garbled_netlist_fails(old, new, message, tmp_path):
    with pytest.raises(loop_comparison.ComparisonError, match=message):
        loop_comparison.extracted(variant(tmp_path, old, new))


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(loop_comparison.ComparisonError, match="missing"):
        loop_comparison.extracted(tmp_path / "none.spice")
    with pytest.raises(loop_comparison.ComparisonError, match="no whole subcircuit comparator"):
        loop_comparison.extracted(STANDIN, cell="comparator")


def test_mims_of_two_sizes_fail(tmp_path):
    loop = loop_comparison.extracted(variant(tmp_path, "X13 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                                             "X13 y VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=10"))
    with pytest.raises(loop_comparison.ComparisonError, match="2 sizes"):
        loop_comparison.include(loop)


# R and C at a corner

def test_standin_readout_at_tt_27_against_the_hand_values(kit, tmp_path):
    loop = loop_comparison.extracted(STANDIN)
    parts = loop_comparison.measure(CORNERS["tt_27"], loop, tmp_path)
    resistors = {"rin": (5.73, 60, 2), "rfb": (5.73, 66, 2), "r2": (0.69, 40, 2), "divider_high": (0.69, 30, 1),
                 "divider_low": (0.69, 34, 1)}
    for name, (width, length, segments) in resistors.items():
        hand = hand_resistance(kit, width, length, segments, 27, with_body_tc=False)
        assert parts[name] == pytest.approx(hand, rel=TOLERANCE, abs=0), name
        body = hand_body_ff(kit, width, length, segments) * 1e-15
        assert parts[f"{name}_body"] == pytest.approx(body, rel=TOLERANCE, abs=0), name
    unit = hand_ff(10, 10, *setting("nom")) * 1e-15
    assert parts["mim_unit"] == pytest.approx(unit, rel=TOLERANCE, abs=0)
    assert parts["c1"] == pytest.approx(unit + 7e-15, rel=TOLERANCE, abs=0)
    assert parts["c2"] == pytest.approx(3 * unit + 9e-15, rel=TOLERANCE, abs=0)
    assert parts["decoupling"] == pytest.approx(2 * unit + 3e-15, rel=TOLERANCE, abs=0)


def test_the_loop_takes_each_part_in_its_place():
    loop = loop_comparison.extracted(STANDIN)
    parts = {"rin": 1.0e5, "rfb": 1.1e5, "r2": 1.2e6, "divider_high": 0.9e6, "divider_low": 1.1e6, "c1": 1e-12,
             "c2": 4e-12, "decoupling": 2e-12, "rin_body": 3e-13, "rfb_body": 3.3e-13, "r2_body": 4e-14}
    model = loop_comparison.loop_at(parts, loop, 1.8, -9.0)
    assert (model.rin, model.rfb, model.r2, model.c1, model.c2) == (1.0e5, 1.1e5, 1.2e6, 1e-12, 4e-12)
    assert (model.rin_body, model.rfb_body, model.r2_body) == (3e-13, 3.3e-13, 4e-14)
    assert model.divider == pytest.approx(1e6) and model.decoupling == 2e-12
    assert model.offset == pytest.approx(-0.009) and model.delay == 0.5 and model.clock == 20e6
    assert (model.rin_segments, model.rfb_segments) == (2, 2)


# the numpy loop's figures

# Rfb / Rin = 1.5 and a trip 10 mV above VCM, so a swap of the resistors, a factor of 2 or a swapped sense of
# DOUT or of the trip all move the figures far from the charge balance's hand values.
HAND_LOOP = Loop(rin=200e3, rfb=300e3, c1=1.25e-12, r2=2e6, c2=5e-12, offset=0.01, divider=1e6, decoupling=2e-12)


def hand_density(fraction, loop=HAND_LOOP):
    """density VDD = VDD + r VIN - (1 + r) mean(X), with mean(X) = mean(Y) at VCM plus the trip."""
    ratio = loop.rfb / loop.rin
    return 1 + ratio * fraction - (1 + ratio) * (0.5 + loop.offset / loop.vdd)


def test_hand_values_of_the_hand_loop():
    assert hand_density(0.25) == pytest.approx(1 + 0.375 - 2.5 * (0.5 + 0.01 / 1.8))
    assert hand_density(0.75) - hand_density(0.25) == pytest.approx(0.75)


@pytest.mark.parametrize("reader", ["bench", "long"])
def test_numpy_figures_against_the_charge_balance(reader):
    levels = loop_comparison.fractions()
    if reader == "bench":
        densities = loop_comparison.bench_densities([HAND_LOOP], levels)[0]
    else:
        densities = loop_comparison.long_densities([HAND_LOOP], levels, periods=6000, settle=1000)[0]
    quarter = levels.index(0.25)
    assert densities[quarter] == pytest.approx(hand_density(0.25), abs=0.005)
    found = loop_comparison.figures(levels, densities, HAND_LOOP.vdd)
    assert found["gain"] == pytest.approx(1.5, rel=0.02)
    assert found["gain_error_signed_pct"] == pytest.approx(50, abs=2)
    assert found["gain_error_pct"] == pytest.approx(50, abs=2)
    assert found["offset_mv"] == pytest.approx(-2.5 / 1.5 * 10, abs=1.5)


def test_signed_gain_error_keeps_its_sign():
    levels = loop_comparison.fractions()
    low = loop_comparison.figures(levels, [0.1, 0.25, 0.5, 0.745, 0.9], 1.8)
    high = loop_comparison.figures(levels, [0.1, 0.25, 0.5, 0.755, 0.9], 1.8)
    assert low["gain_error_signed_pct"] == pytest.approx(-1.0) and low["gain_error_pct"] == pytest.approx(1.0)
    assert high["gain_error_signed_pct"] == pytest.approx(1.0) and high["gain_error_pct"] == pytest.approx(1.0)


def test_bench_record_is_the_ci_window_with_its_first_bit():
    settle, ratio = dc.window("ci")
    assert 1 + settle + 3 * ratio - 2 == 383
    assert loop_comparison.fractions() == (0.10, 0.25, 0.50, 0.75, 0.90)


# trip points and the command

def test_trip_points_come_from_the_sweep_or_the_command():
    assert loop_comparison.trips(["tt_27", "ss_m40", "ff_125"], {}) == {"tt_27": -9.125, "ss_m40": -8.125,
                                                                         "ff_125": -8.875}
    assert loop_comparison.trips(["tt_27", "tt_m40"], {"tt_m40": -7.5}) == {"tt_27": -9.125, "tt_m40": -7.5}
    assert loop_comparison.trips(["tt_27"], {"tt_27": -1.0}) == {"tt_27": -1.0}


def test_a_corner_without_a_trip_point_fails():
    with pytest.raises(loop_comparison.ComparisonError, match="no trip point at tt_m40"):
        loop_comparison.trips(["tt_27", "tt_m40"], {})
    with pytest.raises(loop_comparison.ComparisonError, match="leaves out"):
        loop_comparison.trips(["tt_27"], {"ff_27": -9.0})


@pytest.mark.parametrize("text", ["tt_27", "tt_27=", "=-9", "tt_27=nine", "tt_27=nan"])
def test_a_garbled_trip_fails(text):
    with pytest.raises(Exception, match="not CORNER=MV"):
        loop_comparison.parse_trip(text)


def test_command_fails_on_a_missing_netlist_or_unknown_corner(tmp_path, capsys):
    assert loop_comparison.main([str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert loop_comparison.main([str(STANDIN), "--corners", "tt_99", "--folder", str(tmp_path)]) == 1
    assert "no corner tt_99" in capsys.readouterr().err


def test_command_prints_and_writes_the_tables(tmp_path, capsys):
    out = tmp_path / "table.rst"
    status = loop_comparison.main([str(STANDIN), "--corners", "tt_27", "--folder", str(tmp_path / "runs"),
                                   "--long-periods", "600", "--long-settle", "100", "--out", str(out)])
    printed = capsys.readouterr().out
    assert status == 0
    assert "C1 with wiring (pF)" in printed and "long run (500 after 100)" in printed
    text = out.read_text()
    assert text.count(".. list-table::") == 3
    assert "   * - tt_27\n     - -9.125\n     - CI window (0 settling, sinc3 of 128)" in text
