"""The switch on-resistance bench, held against a hand value from the kit's model card."""

import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import grid, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "switch_ron.sp"
CARD = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice"
CELL = dict(kind="nmos", model="nfet_01v8_lvt", w=6, l=0.15, fingers=8, drive=2)
NAME = "grid_switch_nmos_nfet_01v8_lvt_w6_l0p15_f8_d2"

# The hand value came out 12 % under the bench, 55.2 against 62.6 Ohm. About 3 % of that is the combined
# models' own distance from this binned card (501 against 485 Ohm for one finger on each), and the rest
# lies in terms we did not take by hand. A factor of 2 either way or a swapped sign is far outside 20 %.
TOLERANCE = 0.20

NUMBER = re.compile(r"\{?([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(\}|\+MC_MM_SWITCH\*|$)")
Q = 1.602177e-19
BOLTZMANN = 1.380649e-23
EPSILON_0 = 8.854188e-12
SILICON = 11.7 * EPSILON_0
OXIDE = 3.9 * EPSILON_0


def card_path():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, CARD).is_file():
        raise FileNotFoundError(f"no model card {CARD} under PDK_ROOT")
    return Path(root, CARD)


def number(card, key, default=None):
    """A parameter of the card as a number; a mismatch term is read at zero, anything else fails."""
    if key not in card:
        if default is None:
            raise ValueError(f"the card has no {key}")
        return default
    match = NUMBER.match(card[key])
    if match is None:
        raise ValueError(f"{key} = {card[key]} is not a number")
    return float(match.group(1))


def model_bin(text, w, l):
    """(name, {parameter: text}) of the bin that holds W and L in um."""
    for block in re.split(r"\n\.model\s+", text)[1:]:
        card = dict(re.findall(r"(\w+)\s*=\s*(\S+)", block.split("\n.ends")[0]))
        low_l, high_l, low_w, high_w = (round(number(card, key) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax"))
        if low_l <= round(l * 1000) < high_l and low_w <= round(w * 1000) < high_w:
            return block.split()[0], card
    raise ValueError(f"no bin holds w = {w:g} um, l = {l:g} um")


def hand_ron(card, w, l, fingers, vgs, vsb, vds, celsius):
    """Resistance of fingers in parallel in the linear region, from the BSIM4 equations by hand."""
    def value(key):
        return number(card, key)

    # effective size and binned parameters
    length = l * 1e-6 - 2 * value("lint")
    width = w * 1e-6 - 2 * value("wint")

    def binned(key):
        return (value(key) + number(card, "l" + key, 0.0) / length + number(card, "w" + key, 0.0) / width
                + number(card, "p" + key, 0.0) / (length * width))

    temperature = celsius + 273.15
    nominal = value("tnom") + 273.15
    thermal = BOLTZMANN * temperature / Q
    thermal_nominal = BOLTZMANN * nominal / Q
    ratio = temperature / nominal - 1
    oxide = value("toxe")
    capacitance = OXIDE / oxide

    # surface potential and depletion
    doping = binned("ndep") * 1e6
    gap = 1.16 - 7.02e-4 * nominal ** 2 / (nominal + 1108)
    intrinsic = 1.45e16 * (nominal / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal_nominal))
    phi = thermal_nominal * math.log(doping / intrinsic) + binned("phin") + 0.4
    vbs = -vsb
    depletion_zero = math.sqrt(2 * SILICON * phi / (Q * doping))
    depletion = depletion_zero * math.sqrt((phi - vbs) / phi)

    # threshold with body effect, lateral doping, short channel and temperature
    k1, k2 = binned("k1"), binned("k2")
    k1ox, k2ox = k1 * oxide / value("toxm"), k2 * oxide / value("toxm")
    characteristic = math.sqrt(SILICON / OXIDE * oxide * depletion) * (1 + binned("dvt2") * vbs)
    theta = 0.5 / (math.cosh(binned("dvt1") * length / characteristic) - 1)
    built_in = thermal_nominal * math.log(binned("nsd") * 1e6 * doping / intrinsic ** 2)
    short_channel = binned("dvt0") * theta * (built_in - phi)
    lateral = k1ox * (math.sqrt(1 + binned("lpe0") / length) - 1) * math.sqrt(phi)
    heat = (binned("kt1") + binned("kt1l") / length + binned("kt2") * vbs) * ratio
    narrow = (binned("k3") + binned("k3b") * vbs) * oxide * phi / (width + binned("w0"))
    body = (k1ox * math.sqrt(phi - vbs) - k1 * math.sqrt(phi)) * math.sqrt(1 + binned("lpeb") / length)
    threshold = binned("vth0") + body - k2ox * vbs - short_channel + narrow + lateral + heat

    # effective overdrive, smooth through weak inversion
    slope = 1 + (binned("nfactor") * SILICON / depletion + (binned("cdsc") + binned("cdscb") * vbs) * theta
                 + binned("cit")) / capacitance
    share = 0.5 + math.atan(binned("minv")) / math.pi
    overdrive = vgs - threshold
    knee = slope * thermal
    overdrive = (knee * math.log(1 + math.exp(share * overdrive / knee))
                 / (share + slope * capacitance * depletion_zero / SILICON
                    * math.exp((binned("voff") - (1 - share) * overdrive) / knee)))

    # mobility, bulk charge and velocity saturation
    mobility = binned("u0") * (temperature / nominal) ** binned("ute")
    field = (overdrive + 2 * threshold) / oxide
    ua = binned("ua") + binned("ua1") * ratio
    ub = binned("ub") + binned("ub1") * ratio
    uc = binned("uc") + binned("uc1") * ratio
    mobility /= 1 + (ua + uc * vbs) * field + ub * field ** 2
    junction = math.sqrt(binned("xj") * depletion)
    fraction = length / (length + 2 * junction)
    bulk_slope = 0.5 * k1ox * math.sqrt(1 + binned("lpeb") / length) / math.sqrt(phi - vbs) + k2ox
    bulk = (1 + bulk_slope * (binned("a0") * fraction + binned("b0") / (width + binned("b1")))
            - bulk_slope * binned("ags") * binned("a0") * fraction ** 3 * overdrive) / (1 + binned("keta") * vbs)
    saturation = 2 * (binned("vsat") - binned("at") * ratio) / mobility

    current = (width / length * mobility * capacitance * overdrive * vds
               * (1 - bulk * vds / (2 * (overdrive + 2 * thermal))) / (1 + vds / (saturation * length)))
    series = (binned("rdswmin") + binned("rdsw") * (1 + binned("prt") * ratio)) / (width * 1e6) ** binned("wr")
    return (vds / current + series) / fingers, threshold


def agrees(simulated, hand):
    return simulated > 0 and abs(simulated / hand - 1) <= TOLERANCE


def grid_cell(folder):
    block = grid.wrap(db.Layout(), "switch", CELL)
    assert block.name == NAME
    _, spice = block.write(folder)
    return spice


def test_hand_value_agrees_with_the_bench(tmp_path):
    _, card = model_bin(card_path().read_text(), CELL["w"], CELL["l"])
    hand, _ = hand_ron(card, CELL["w"], CELL["l"], CELL["fingers"], vgs=0.9, vsb=0.9, vds=0.01, celsius=27)
    found = ngspice.run(DECK, grid_cell(tmp_path), tmp_path / "run", "tt", 27)
    assert len(found["ron_ohm"]) == 1
    assert agrees(found["ron_ohm"][0], hand), (found["ron_ohm"][0], hand)


PROBE = """* threshold probe
.include cells.spice
VG g 0 1.8
VA a 0 0.9
VB b 0 0.89
X1 a g b 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.control
op
let threshold_v = @m.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
print threshold_v
.endc
.end
"""


def test_hand_threshold_agrees_with_the_model(tmp_path):
    """The threshold carries the on-resistance, so it is held to 10 mV of the simulator's own."""
    _, card = model_bin(card_path().read_text(), 6, 0.15)
    _, threshold = hand_ron(card, 6, 0.15, 1, vgs=0.9, vsb=0.9, vds=0.01, celsius=27)
    deck = tmp_path / "probe.sp"
    deck.write_text(PROBE)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    found = ngspice.run(deck, tmp_path / "cells.spice", tmp_path / "run", "tt", 27)
    assert threshold == pytest.approx(found["threshold_v"][0], abs=0.01)


STANDIN = f""".subckt {NAME} A B OFF VDD VSS
RAB A B RESISTANCE
RGATE OFF VSS 1meg
.ends
"""


def run_without_kit(cells, folder):
    """The bench on an ideal resistor. Neither the deck nor the stand-in holds a device of the kit, so the kit's
    library is left out."""
    return ngspice.figures(ngspice.simulate(ngspice.prepare(DECK, cells, models=False), folder))


@pytest.mark.parametrize("resistance", [47.0, 151.0])
def test_bench_reads_a_known_resistance(resistance, tmp_path):
    cells = tmp_path / "standin.spice"
    cells.write_text(STANDIN.replace("RESISTANCE", str(resistance)))
    found = run_without_kit(cells, tmp_path / "run")
    assert found["ron_ohm"] == [pytest.approx(resistance, rel=1e-6)]


def test_bench_without_its_cell_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        run_without_kit(cells, tmp_path / "run")


@pytest.mark.parametrize("simulated, hand, expected", [
    (119.0, 100.0, True), (121.0, 100.0, False), (81.0, 100.0, True), (79.0, 100.0, False),
    (100.0, 124.0, True), (100.0, 126.0, False), (-100.0, 100.0, False), (200.0, 100.0, False), (50.0, 100.0, False),
])
def test_agreement_limits(simulated, hand, expected):
    assert agrees(simulated, hand) is expected


@pytest.mark.parametrize("w, l, expected", [
    (6, 0.15, "model.15"), (7, 0.15, "model.7"), (6.995, 0.15, "model.15"),
    (6, 0.18, "model.14"), (6, 0.175, "model.15"), (0.42, 0.15, "model.87"),
])
def test_bin_edges(w, l, expected):
    name, _ = model_bin(card_path().read_text(), w, l)
    assert name.endswith("__" + expected)


def test_sizes_outside_every_bin_fail():
    text = card_path().read_text()
    for w, l in ((0.41, 0.15), (6, 0.14), (101, 0.15)):
        with pytest.raises(ValueError, match="no bin"):
            model_bin(text, w, l)


def test_a_garbled_or_short_card_fails():
    text = card_path().read_text()
    _, card = model_bin(text, 6, 0.15)
    for key, broken in (("vth0", "{sky130_vth}"), ("lmin", "1.5e-07x")):
        garbled = dict(card, **{key: broken})
        with pytest.raises(ValueError, match=key):
            hand_ron(garbled, 6, 0.15, 8, vgs=0.9, vsb=0.9, vds=0.01, celsius=27) if key != "lmin" \
                else number(garbled, key)
    short = dict(card)
    del short["u0"]
    with pytest.raises(ValueError, match="u0"):
        hand_ron(short, 6, 0.15, 8, vgs=0.9, vsb=0.9, vds=0.01, celsius=27)
    with pytest.raises(ValueError, match="lmax"):
        model_bin(text.replace("lmax = 1.8e-07 wmin = 5.05e-06", "wmin = 5.05e-06", 1), 6, 0.15)


def test_hand_value_moves_the_right_way():
    _, card = model_bin(card_path().read_text(), 6, 0.15)
    nominal, _ = hand_ron(card, 6, 0.15, 8, vgs=0.9, vsb=0.9, vds=0.01, celsius=27)
    no_body, _ = hand_ron(card, 6, 0.15, 8, vgs=0.9, vsb=0.0, vds=0.01, celsius=27)
    more_drive, _ = hand_ron(card, 6, 0.15, 8, vgs=1.0, vsb=0.9, vds=0.01, celsius=27)
    half, _ = hand_ron(card, 6, 0.15, 4, vgs=0.9, vsb=0.9, vds=0.01, celsius=27)
    assert no_body < nominal and more_drive < nominal
    assert half == pytest.approx(2 * nominal)
