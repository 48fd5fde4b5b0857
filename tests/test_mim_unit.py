"""The MiM unit bench, held against the hand value from the kit's area and perimeter coefficients."""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import grid, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mim_unit.sp"
CELL = dict(ratios=[1, 4], w=17.5, l=17.5, rows=4, columns=5, dummies=True)
NAME = "grid_mim_1to4_w17p5_l17p5_4x5_ring"
EXTRACTED = ROOT / "build" / "extracted" / f"{NAME}.spice"
UNITS = (4, 16)
PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_{}.spice"

# Wiring only adds capacitance. The extracted array came out 2.3 % (T1) and 0.9 % (T2) over the hand
# value at tt, and 5 % above it is the row's own limit, so a factor of 2 or a sign is far outside.
TOLERANCE = 0.05

VALUE = re.compile(r"^\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*")


def coefficient(text, name):
    """A .param of the kit's cap file, nominal plus its corner term (corner_factor is 1); the Monte Carlo
    term reads as zero. Anything else fails."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the file sets {name} {len(found)} times")
    match = VALUE.match(found[0].strip())
    if match is None:
        raise ValueError(f"{name} = {found[0].strip()} is not a nominal and corner term")
    return float(match.group(1)) + float(match.group(2))


def setting(cap):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", PARAMETERS.format(cap))
    if not root or not path.is_file():
        raise FileNotFoundError(f"no {PARAMETERS.format(cap)} under PDK_ROOT")
    text = path.read_text()
    return coefficient(text, "sw_cap_mim_ca"), coefficient(text, "sw_cap_mim_dw")


def hand_ff(w, l, area, shrink):
    """ca (w + dw) (l + dw): area ca w l and a perimeter term ca dw / 2 per um of the edge 2 (w + l)."""
    grow = shrink * 1e6
    return area * 1e15 * (w * l + grow / 2 * 2 * (w + l) + grow * grow)


def agrees(simulated, hand):
    return hand * (1 - 1e-6) <= simulated <= hand * (1 + TOLERANCE)


def grid_cell(folder):
    block = grid.wrap(db.Layout(), "mim", CELL)
    assert block.name == NAME
    _, spice = block.write(folder)
    return spice


def test_hand_values_at_the_three_cap_settings():
    values = {cap: hand_ff(17.5, 17.5, *setting(cap)) for cap in ("nom", "high", "low")}
    assert values["nom"] == pytest.approx(2e-15 * 17.65 ** 2 * 1e15, rel=1e-9)
    assert values["high"] == pytest.approx(2.23e-15 * 17.745 ** 2 * 1e15, rel=1e-9)
    assert values["low"] == pytest.approx(1.78e-15 * 17.555 ** 2 * 1e15, rel=1e-9)
    assert values["low"] < values["nom"] < values["high"]


@pytest.mark.parametrize("cap", ["nom", "high", "low"])
def test_bench_on_the_schematic_gives_the_hand_value(cap, tmp_path):
    """The cap setting's file, included after the typical models, replaces their ca and dw."""
    hand = hand_ff(17.5, 17.5, *setting(cap))
    path = Path(os.environ["PDK_ROOT"], PARAMETERS.format(cap))
    found = ngspice.run(DECK, grid_cell(tmp_path), tmp_path / "run", "tt", 27, extra=f".include {path}")
    assert found["hand_ff"] == [pytest.approx(hand, rel=1e-6)]
    assert found["unit1_ff"] == [pytest.approx(hand, rel=1e-6)]
    assert found["unit2_ff"] == [pytest.approx(hand, rel=1e-6)]
    assert found["error_pct"] == [pytest.approx(0, abs=1e-4)] * 2


def test_bench_on_the_extracted_array_agrees_with_the_hand_value(tmp_path):
    assert EXTRACTED.is_file(), "run 'make extracted' first: the extracted MiM array is missing"
    hand = hand_ff(17.5, 17.5, *setting("nom"))
    found = ngspice.run(DECK, EXTRACTED, tmp_path / "run", "tt", 27)
    for name in ("unit1_ff", "unit2_ff"):
        assert len(found[name]) == 1 and agrees(found[name][0], hand), (name, found[name], hand)


STANDIN = f""".subckt {NAME} T1 T2 BOT DUMMY VSS
C1 T1 BOT ONE
C2 T2 BOT TWO
CD DUMMY BOT 1p
CS BOT VSS 1p
.ends
"""


@pytest.mark.parametrize("one, two", [(2.5e-12, 10e-12), (10e-12, 2.5e-12)])
def test_bench_reads_known_capacitors_on_the_right_ports(one, two, tmp_path):
    cells = tmp_path / "standin.spice"
    cells.write_text(STANDIN.replace("ONE", repr(one)).replace("TWO", repr(two)))
    found = ngspice.run(DECK, cells, tmp_path / "run")
    assert found["unit1_ff"] == [pytest.approx(one * 1e15 / UNITS[0], rel=1e-6)]
    assert found["unit2_ff"] == [pytest.approx(two * 1e15 / UNITS[1], rel=1e-6)]
    hand = found["hand_ff"][0]
    assert found["error_pct"] == [pytest.approx(abs(one * 1e15 / UNITS[0] / hand - 1) * 100, rel=1e-6),
                                  pytest.approx(abs(two * 1e15 / UNITS[1] / hand - 1) * 100, rel=1e-6)]


def test_bench_without_its_cell_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, cells, tmp_path / "run")


@pytest.mark.parametrize("simulated, hand, expected", [
    (104.9, 100.0, True), (105.1, 100.0, False), (100.0, 100.0, True), (99.9, 100.0, False),
    (100.0, 95.3, True), (100.0, 95.2, False), (200.0, 100.0, False), (50.0, 100.0, False), (-100.0, 100.0, False),
])
def test_agreement_limits(simulated, hand, expected):
    assert agrees(simulated, hand) is expected


def test_a_garbled_or_missing_coefficient_fails():
    text = Path(os.environ["PDK_ROOT"], PARAMETERS.format("nom")).read_text()
    assert coefficient(text, "sw_cap_mim_ca") == pytest.approx(2e-15, rel=1e-9, abs=0)
    garbled = text.replace("{2e-15+corner_factor*0.0}", "{2e-15x+corner_factor*0.0}")
    with pytest.raises(ValueError, match="sw_cap_mim_ca"):
        coefficient(garbled, "sw_cap_mim_ca")
    missing = re.sub(r"(?m)^\.param sw_cap_mim_dw.*$", "", text)
    with pytest.raises(ValueError, match="sw_cap_mim_dw 0 times"):
        coefficient(missing, "sw_cap_mim_dw")
    doubled = text + "\n.param sw_cap_mim_ca = {3e-15+corner_factor*0.0} + 0\n"
    with pytest.raises(ValueError, match="sw_cap_mim_ca 2 times"):
        coefficient(doubled, "sw_cap_mim_ca")
