"""Passives at a corner, held against hand values from the kit's models and against known stand-ins."""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import passives
from test_mim_unit import hand_ff, setting
from test_resistor_pair import CONTINUOUS, device_model, evaluate, hand_resistance, kit_globals

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {corner.name: corner for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml")}
P2PS = "sky130_fd_pr__model__parasitic__cap_p2ps"

# Both sides evaluate the same expressions and agree to a few ppm. 0.1 % is a fifth of what the body's
# temperature coefficient alone gives between 25 and 27 C, so a lost segment, a factor of 2, the inner
# nodes' capacitance read through the segments' resistance (0.15 % at 1 MHz) or a coefficient applied by
# a new ngspice all show.
TOLERANCE = 0.001


@pytest.fixture(scope="module")
def kit():
    return kit_globals(), *device_model((CONTINUOUS / "models_resistors.spice").read_text())


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """ss_27, tt_27 and ff_27 with the default geometries, three runs at once."""
    chosen = [CORNERS[name] for name in ("ss_27", "tt_27", "ff_27")]
    return passives.measure_all(chosen, passives.RESISTORS, passives.MIM, tmp_path_factory.mktemp("corners"))


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


# hand values

def hand_body_ff(kit, w, l, segments):
    """The xhigh_po's two p2ps capacitors per segment, each c = l w crpf 1e-12 fox with the w, l and m that
    the resistor passes them, at the nominal cap setting."""
    names, parameters, _, _ = kit
    resistors = re.sub(r"\n\s*\+", " ", (CONTINUOUS / "models_resistors.spice").read_text())
    block = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends", resistors, re.M | re.S).group(0)
    calls = re.findall(rf"^xc\d\s+\S+\s+\S+\s+{P2PS}\s+w\s*=\s*(\{{[^}}]*\}})\s+l\s*=\s*(\{{[^}}]*\}})\s+m\s*=\s*(\S+)",
                       block, re.M)
    assert len(calls) == 2
    capacitors = re.sub(r"\n\s*\+", " ", (CONTINUOUS / "models_capacitors.spice").read_text())
    model = re.search(rf"^\.subckt\s+{P2PS}\s.*?^\.ends", capacitors, re.M | re.S).group(0)
    precision = float(re.search(r"^\.param\s+crpf_precision\s*=\s*(\S+)\s*$", model, re.M).group(1))
    value = re.search(r"^c0\s+r0\s+sub\s+c\s*=\s*(\{.*\})\s*$", model, re.M).group(1)
    fox = passives.corner_value((CONTINUOUS / "parameters_cap_nom.spice").read_text(), "sw_fox_poly_cap")
    local = dict(names, **parameters, w=w, l=l, mult=1.0)
    total = 0.0
    for width, length, multiplier in calls:
        inner = {"w": evaluate(width, local), "l": evaluate(length, local), "crpf_precision": precision,
                 "sw_fox_poly_cap": fox}
        total += float(multiplier) * evaluate(value, inner)
    return segments * total * 1e15


def test_hand_body_capacitance_is_the_poly_over_field_oxide_area(kit):
    """0.106 fF/um2 over (5.73 - 0.056) x (286.5 + 2.08) um per segment, in two halves."""
    assert hand_body_ff(kit, 5.73, 286.5, 1) == pytest.approx(0.106 * 5.674 * 288.58, rel=1e-9)


@pytest.mark.parametrize("name", list(passives.RESISTORS))
def test_tt_27_resistance_against_the_hand_value(name, measured, kit):
    resistor = passives.RESISTORS[name]
    hand = hand_resistance(kit, resistor.w, resistor.l, resistor.segments, 27, with_body_tc=False)
    found = measured["tt_27"]["resistors"][name]["resistance_ohm"]
    assert within(found, hand), (found, hand)


def test_rin_rfb_at_tt_27_is_the_resistor_pair_figure(measured):
    assert measured["tt_27"]["resistors"]["rin_rfb"]["resistance_ohm"] == pytest.approx(201.94e3, rel=1e-4)


@pytest.mark.parametrize("name", list(passives.RESISTORS))
def test_tt_27_body_capacitance_against_the_hand_value(name, measured, kit):
    resistor = passives.RESISTORS[name]
    hand = hand_body_ff(kit, resistor.w, resistor.l, resistor.segments)
    assert within(measured["tt_27"]["resistors"][name]["body_ff"], hand), hand


def test_tt_27_mim_against_the_hand_value(measured):
    hand = hand_ff(passives.MIM.w, passives.MIM.l, *setting("nom"))
    assert within(measured["tt_27"]["mim_ff"], hand)
    assert within(measured["tt_27"]["mim_ff_per_um2"], hand / (passives.MIM.w * passives.MIM.l))
    assert measured["tt_27"]["mim_ff_per_um2"] == pytest.approx(2e-15 * 17.65 ** 2 / 17.5 ** 2 * 1e15, rel=1e-6)


def test_slow_above_typical_above_fast(measured):
    for name in passives.RESISTORS:
        for key in ("resistance_ohm", "body_ff"):
            ss, tt, ff = (measured[corner]["resistors"][name][key] for corner in ("ss_27", "tt_27", "ff_27"))
            assert ss > tt * 1.1 and tt > ff * 1.1, (name, key, ss, tt, ff)
    ss, tt, ff = (measured[corner]["mim_ff"] for corner in ("ss_27", "tt_27", "ff_27"))
    assert ss > tt * 1.1 and tt > ff * 1.1


def test_resistance_ratio_is_the_sheet_resistance_ratio(measured):
    """xhigh_po moves from 1700 to 2300 Ohm/sq with the res setting, the heads by 12.5 %."""
    relative = passives.ratios(measured)
    assert relative["ss_27"]["rin_rfb"] == pytest.approx(1.15, abs=2e-4)
    assert relative["ff_27"]["rin_rfb"] == pytest.approx(0.85, abs=2e-4)
    assert relative["tt_27"] == {name: 1.0 for name in passives.RESISTORS}


def test_ngspice_time_is_recorded(measured):
    assert all(0 < result["ngspice_seconds"] < 30 for result in measured.values())


# the model card's temperature factor

@pytest.mark.parametrize("name, hand", [
    ("tt_m40", 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),
    ("tt_125", 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2),
    ("ss_m40", 1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2),
    ("ff_125", 1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2),
    ("tt_27", 1 - 2.47e-3 * 2 + 2.7e-6 * 2 ** 2),
])
def test_card_factor_against_the_hand_value(name, hand):
    assert passives.card_factor(CORNERS[name]) == pytest.approx(hand, rel=1e-9)


def test_card_factor_above_one_when_cold_and_below_when_hot():
    for process in ("tt", "ss", "ff"):
        assert passives.card_factor(CORNERS[f"{process}_m40"]) > 1.15
        assert passives.card_factor(CORNERS[f"{process}_125"]) < 0.8
        at_tnom = ngspice.Corner("at_tnom", process, 25.0, 1.8, CORNERS[f"{process}_27"].res,
                                 CORNERS[f"{process}_27"].cap)
        assert passives.card_factor(at_tnom) == 1.0


def copied_kit(tmp_path, resistors=None, parameters=None):
    """A kit of two files under tmp_path, either of them edited."""
    folder = tmp_path / passives.CONTINUOUS
    folder.mkdir(parents=True)
    text = (CONTINUOUS / "models_resistors.spice").read_text()
    (folder / "models_resistors.spice").write_text(resistors(text) if resistors else text)
    text = (CONTINUOUS / "parameters_res_nom.spice").read_text()
    (folder / "parameters_res_nom.spice").write_text(parameters(text) if parameters else text)
    return tmp_path


@pytest.mark.parametrize("resistors, parameters, message", [
    (None, None, None),
    (None, lambda text: re.sub(r"(?m)^\.param sw_sky130_fd_pr__res_xhigh_po_rs.*$", "", text), "0 times"),
    (None, lambda text: text.replace("{2000.0+corner_factor*0.0}", "{2000.0x+corner_factor*0.0}"), "not a nominal"),
    (None, lambda text: text + "\n.param sw_sky130_fd_pr__res_xhigh_po_rs = {1.0+corner_factor*0.0} + 0\n",
     "2 times"),
    (lambda text: text.replace("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}",
                               "tc1 = {-1.47e-3-5e-7*nokit_rs}"), None, "cannot evaluate"),
    (lambda text: text.replace("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}",
                               "tc1 = {-1.47e-3-5e-7**sw_sky130_fd_pr__res_xhigh_po_rs}"), None, "cannot evaluate"),
    (lambda text: text.replace("tc2 = 2.7e-6 tnom = 25\n\n.model reshead", "tnom = 25\n\n.model reshead"), None,
     "no tc2"),
    (lambda text: text.replace(".model resbody r", ".model resbodx r"), None, "no model resbody"),
    (lambda text: text.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  nokit_res_xhigh_po "), None,
     "no subcircuit"),
])
def test_missing_or_garbled_parameter_raises(resistors, parameters, message, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path, resistors, parameters)))
    if message is None:
        assert passives.card_factor(CORNERS["tt_125"]) == pytest.approx(0.78, rel=1e-9)
        return
    with pytest.raises(ValueError, match=message):
        passives.card_factor(CORNERS["tt_125"])


def test_missing_parameter_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path)))
    with pytest.raises(FileNotFoundError):
        passives.card_factor(CORNERS["ss_125"])


def test_arithmetic_takes_numbers_and_names_only():
    assert passives.arithmetic("{-1.47e-3-5e-7*rs}", {"rs": 2000.0}) == pytest.approx(-2.47e-3)
    assert passives.arithmetic("2.7e-6", {}) == 2.7e-6
    for garbled in ("{2*}", "{__import__('os')}", "{abs(-1)}", "{2**3}", "{rs}"):
        with pytest.raises(ValueError, match="cannot evaluate"):
            passives.arithmetic(garbled, {})


# what picks values out of the table

def table_of(values):
    return {corner: {"resistors": {"r": {"resistance_ohm": value}}} for corner, value in values.items()}


@pytest.mark.parametrize("values, expected", [
    ({"tt_27": 2.0, "ss_27": 3.0, "ff_27": 1.0}, {"tt_27": 1.0, "ss_27": 1.5, "ff_27": 0.5}),
    ({"tt_27": 1.0, "ss_27": 3.0, "ff_27": 2.0}, {"tt_27": 1.0, "ss_27": 3.0, "ff_27": 2.0}),
    ({"ff_27": 4.0, "tt_27": 2.0}, {"ff_27": 2.0, "tt_27": 1.0}),
])
def test_ratios_divide_by_tt_27(values, expected):
    assert {corner: found["r"] for corner, found in passives.ratios(table_of(values)).items()} == expected


def test_ratios_without_tt_27_fail():
    with pytest.raises(ValueError, match="tt_27"):
        passives.ratios(table_of({"ss_27": 1.0, "ff_27": 2.0}))


@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 2.0, "c": 1.5}, (1.0, "a", 2.0, "b")),
    ({"a": 2.0, "b": 1.0, "c": 1.5}, (1.0, "b", 2.0, "a")),
])
def test_extremes_in_both_orders(values, expected):
    assert passives.extremes(values) == expected


# the deck on known devices

class StandIn:
    """A corner whose header defines ideal devices in place of the kit's: 1 kOhm/sq, 1 fF/um2 of body in
    two halves and 2 fF/um2 of MiM."""

    name = "standin"

    def header(self):
        return """.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1
RBODY r0 r1 {1000*l/w}
CHEAD r0 sub {0.5e-15*w*l}
CTAIL r1 sub {0.5e-15*w*l}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {2e-15*w*l}
.ends
"""


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_deck_reads_known_devices_on_the_right_resistor(order, tmp_path):
    geometries = {"a": passives.Resistor(2.0, 100.0, 2), "b": passives.Resistor(1.0, 300.0, 1)}
    found = passives.measure(StandIn(), {name: geometries[name] for name in order}, (10.0, 20.0), tmp_path)
    assert list(found["resistors"]) == list(order)
    assert found["resistors"]["a"]["resistance_ohm"] == pytest.approx(100e3, rel=1e-6)
    assert found["resistors"]["b"]["resistance_ohm"] == pytest.approx(300e3, rel=1e-6)
    assert found["resistors"]["a"]["body_ff"] == pytest.approx(400.0, rel=1e-5)
    assert found["resistors"]["b"]["body_ff"] == pytest.approx(300.0, rel=1e-5)
    assert found["mim_ff"] == pytest.approx(400.0, rel=1e-6)
    assert found["mim_ff_per_um2"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("resistors, mim, message", [
    ({"r": (0.0, 10.0, 1)}, (10.0, 10.0), "positive"),
    ({"r": (1.0, 10.0, 0)}, (10.0, 10.0), "whole number"),
    ({"r": (1.0, 10.0, 1.5)}, (10.0, 10.0), "whole number"),
    ({"r": (1.0, 10.0, 1)}, (-1.0, 10.0), "MiM"),
])
def test_bad_geometry_raises(resistors, mim, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        passives.measure(StandIn(), resistors, mim, tmp_path)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        passives.measure(CORNERS["tt_27"], passives.RESISTORS, passives.MIM, tmp_path)


def test_failing_deck_raises(tmp_path):
    class Broken(StandIn):
        def header(self):
            return super().header().replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap_mim")

    with pytest.raises(ngspice.SimulationError):
        passives.measure(Broken(), {"r": (1.0, 10.0, 1)}, (10.0, 10.0), tmp_path)


@pytest.mark.parametrize("garble", [
    lambda log: re.sub(r"(?m)^resistance_ohm = .*\n", "", log, count=1),
    lambda log: re.sub(r"(?m)^body_ff = .*$", "body_ff = 1.2.3", log, count=1),
    lambda log: re.sub(r"(?m)^mim_ff = .*$", "mim_ff = nan", log),
    lambda log: re.sub(r"(?m)^mim_ff = .*$", "mim_ff = -623.0", log),
    lambda log: log + "\nmim_ff = 623.0\n",
    lambda log: log.replace("Total elapsed time", "Total time"),
    lambda log: "",
])
def test_garbled_deck_output_fails(garble, tmp_path):
    found = passives.measure(StandIn(), {"r": (1.0, 10.0, 1), "s": (2.0, 10.0, 1)}, (10.0, 10.0), tmp_path)
    log = (tmp_path / "bench.out").read_text()
    assert passives.parse(log, ["r", "s"], passives.Mim(10.0, 10.0)) == found
    with pytest.raises(ngspice.SimulationError):
        passives.parse(garble(log), ["r", "s"], passives.Mim(10.0, 10.0))


def test_table_is_toml_with_every_corner(measured):
    import tomllib

    chosen = [CORNERS[name] for name in ("ss_27", "tt_27", "ff_27")]
    text = passives.table(chosen, measured, passives.RESISTORS, passives.MIM)
    assert text.startswith("# Generated")
    read = tomllib.loads(text)
    assert list(read["corner"]) == ["ss_27", "tt_27", "ff_27"]
    assert read["corner"]["ss_27"]["rin_rfb"]["ratio_to_tt_27"] == pytest.approx(1.15, abs=2e-4)
    assert read["corner"]["ff_27"]["res"] == "low" and "res" not in read["corner"]["tt_27"]
    assert read["geometry"]["r2"] == {"w_um": 0.69, "l_um": 345.0, "segments": 1}
