import math
import re
import sys
from pathlib import Path

import pytest

from poise_sigma import ngspice

import standins

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import classic  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "classic_netlist.spice"
CORNERS = CASES / "classic_corners.limits.toml"


def classic_files():
    return ngspice.kit_root() / "sky130A" / "libs.tech" / "ngspice"


def statements(text, pattern):
    return re.findall(pattern, text, flags=re.M)


# corners the classic library can't give

def test_nokit_fails(tmp_path, capsys):
    code = classic.main(["gain", "nokit_27", "--netlist", str(NETLIST), "--folder", str(tmp_path),
                         "--limits", str(CORNERS)])
    assert code != 0
    assert "no section nokit" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_missing_passives_file_fails():
    with pytest.raises(classic.ClassicError, match="res_middle__cap_middle"):
        classic.classic_header(classic.corner("ss_middle", CORNERS))


def test_res_without_cap_fails():
    with pytest.raises(classic.ClassicError, match="res and cap"):
        classic.corner("ss_res_only", CORNERS)


def test_unknown_corner_fails():
    with pytest.raises(classic.ClassicError, match="tt_99"):
        classic.corner("tt_99")


# netlists

def test_missing_netlist_fails(tmp_path, capsys):
    code = classic.main(["sndr", "ss_m40", "--netlist", str(tmp_path / "modulator.spice"), "--folder",
                         str(tmp_path / "out")])
    assert code != 0
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_netlist_without_the_modulator_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(NETLIST.read_text().replace(".subckt modulator", ".subckt comparator"))
    with pytest.raises(classic.ClassicError, match="no subcircuit modulator"):
        classic.deck("gain", classic.corner("ss_m40"), path)


def test_parts_of_the_netlist():
    resistors, unit = classic.parts(NETLIST)
    assert resistors == [classic.Part("sky130_fd_pr__res_xhigh_po_5p73", 5.73, 283.73999),
                         classic.Part("sky130_fd_pr__res_xhigh_po_0p69", 0.69, 341.67999)]
    assert unit == classic.Part("sky130_fd_pr__cap_mim_m3_1", 17.5, 17.5)


def test_netlist_without_xhigh_po_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in NETLIST.read_text().split("\n") if "xhigh_po" not in line))
    with pytest.raises(classic.ClassicError, match="no sized xhigh_po"):
        classic.parts(path)


def test_generic_netlist(tmp_path):
    text = classic.generic(NETLIST, tmp_path).read_text()
    assert "xhigh_po_" not in text
    assert statements(text, r"^X1 VIN a VSS sky130_fd_pr__res_xhigh_po w=5\.73 l=283\.73999$")
    assert statements(text, r"^X3 x y VSS sky130_fd_pr__res_xhigh_po w=0\.69 l=341\.67999$")
    assert statements(text, r"^X4 y VSS sky130_fd_pr__cap_mim_m3_1 l=17\.5 w=17\.5$")


def test_generic_netlist_with_a_width_fails(tmp_path):
    path = tmp_path / "wide.spice"
    path.write_text(NETLIST.read_text().replace("_5p73 l=283.73999", "_5p73 w=5.73 l=283.73999"))
    with pytest.raises(classic.ClassicError, match="its own width"):
        classic.generic(path, tmp_path / "out")


# decks

@pytest.mark.parametrize("bench", ["gain", "sndr"])
@pytest.mark.parametrize("name, passives", [("ss_m40", "res_high__cap_high"), ("ff_125", "res_low__cap_low")])
def test_deck_holds_the_classic_section(bench, name, passives):
    text = classic.deck(bench, classic.corner(name), NETLIST)
    process = name.split("_")[0]
    folder = classic_files()
    section = [".param mc_mm_switch=0", ".param mc_pr_switch=0", f".include {folder}/corners/{process}.spice",
               f".include {folder}/r+c/{passives}.spice", f".include {folder}/r+c/{passives}__lin.spice",
               f".include {folder}/corners/{process}/specialized_cells.spice"]
    lines = text.split("\n")
    start = lines.index(section[0])
    assert lines[start:start + len(section)] == section
    assert "combined" not in text
    assert "res_typical" not in text
    assert not statements(text, r"^\.lib\s")
    assert statements(text, r"^\.include (.*)$").count(str(NETLIST.resolve())) == 1


def test_typical_corner_keeps_typical_passives():
    text = classic.deck("gain", classic.corner("tt_27"), NETLIST)
    assert statements(text, r"^\.include .*/r\+c/(.*)$") == ["res_typical__cap_typical.spice",
                                                            "res_typical__cap_typical__lin.spice"]


@pytest.mark.parametrize("bench", ["gain", "sndr"])
@pytest.mark.parametrize("name, temperature", [("ss_m40", "-40"), ("ff_125", "125")])
def test_corner_temperature_and_supply_reach_the_deck(bench, name, temperature):
    text = classic.deck(bench, classic.corner(name), NETLIST)
    assert statements(text, r"^\.temp (.*)$") == [temperature]
    assert statements(text, r"^\.param vdd=(.*)$") == ["1.8"]


def test_combined_deck_is_signoff_header():
    text = classic.deck("gain", classic.corner("ss_m40"), NETLIST, "combined")
    assert ngspice.corner_header("ss", -40, "high", "high").rstrip("\n") in text
    assert "libs.tech/ngspice" not in text


def test_sndr_deck_names_the_decimator_in_the_project():
    text = classic.deck("sndr", classic.corner("ff_125"), NETLIST)
    assert "$ROOT" not in text
    assert statements(text, r'simulation="(.*)"') == [str(ROOT / "build" / "cosim" / "sinc3.so")]


def test_passives_deck_holds_each_size_twice():
    resistors, unit = classic.parts(NETLIST)
    text, names = classic.passives_deck(classic.corner("ss_m40"), "classic", resistors, unit)
    assert names == ["sky130_fd_pr__res_xhigh_po_5p73 l=283.74", "sky130_fd_pr__res_xhigh_po w=5.73 l=283.74",
                     "sky130_fd_pr__res_xhigh_po_0p69 l=341.68", "sky130_fd_pr__res_xhigh_po w=0.69 l=341.68"]
    assert statements(text, r"^XR2 high_2 low_2 0 (.*)$") == ["sky130_fd_pr__res_xhigh_po w=5.73 l=283.74"]
    assert statements(text, r"^\.temp (.*)$") == ["-40"]
    assert "combined" not in text


# the generic xhigh_po against the classic card by hand

CARD = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice")
# ngspice takes an instance's tc1 and tc2 about the circuit's tnom, 27 C unless an option moves it
TNOM = 27.0


def body_coefficients():
    """tc1 and tc2 on the body's instance line of the classic card, as ngspice applies them."""
    lines = (ngspice.kit_root() / CARD).read_text().split("\n")
    start = [index for index, line in enumerate(lines) if line.startswith("rbody ")]
    assert len(start) == 1, "the card holds one body instance"
    found = {}
    for line in lines[start[0] + 1:]:
        if not line.startswith("+"):
            break
        coefficient = re.match(r"\+\s*(tc[12])\s*=\s*([-+0-9.eE]+)\s*$", line)
        if coefficient:
            found[coefficient.group(1)] = float(coefficient.group(2))
    assert set(found) == {"tc1", "tc2"}, found
    return found["tc1"], found["tc2"]


def corner_term(passives):
    text = (classic_files() / "r+c" / f"{passives}__lin.spice").read_text()
    values = re.findall(r"sky130_fd_pr__res_xhigh_po__var_mult\s*=\s*([-+0-9.eE]+)", text)
    assert len(values) == 1, passives
    return float(values[0])


@pytest.mark.parametrize("name, passives", [("ss_m40", "res_high__cap_high"), ("ff_125", "res_low__cap_low")])
def test_generic_factor_against_the_card_by_hand(tmp_path, name, passives):
    """The generic 5.73 um segment at the corner over the same at tt_27, both under the classic library, against
    (1 + the corner term) x (1 + tc1 dT + tc2 dT^2) of the card's body. The heads are 0.05 % of the segment, and
    the body's bias terms are the same at every corner."""
    place, nominal = classic.corner(name), classic.corner("tt_27")
    resistors, unit = classic.parts(NETLIST)
    key = "sky130_fd_pr__res_xhigh_po w=5.73 l=283.74"
    values = {}
    for where in (place, nominal):
        text, names = classic.passives_deck(where, "classic", resistors, unit)
        assert key in names
        values[where.name] = classic.passives(where, "classic", NETLIST, tmp_path / where.name)[0][key]
    tc1, tc2 = body_coefficients()
    step = place.temperature - TNOM
    hand = (1 + corner_term(passives)) * (1 + tc1 * step + tc2 * step ** 2)
    assert values[name] / values["tt_27"] == pytest.approx(hand, rel=1e-3), (values, hand)


# rows

def row(least=None, most=None, figure="figure"):
    return classic.Row("row", figure, least, most, "", False)


@pytest.mark.parametrize("value, met", [(39.999, False), (40.0, True), (40.001, True)])
def test_min_row_at_its_edge(value, met):
    assert classic.meets(value, row(least=40)) is met


@pytest.mark.parametrize("value, met", [(2.001, False), (2.0, True), (1.999, True)])
def test_max_row_at_its_edge(value, met):
    assert classic.meets(value, row(most=2)) is met


@pytest.mark.parametrize("value, met", [(-39.999, False), (-40.0, True), (-40.001, True)])
def test_negative_max_row_at_its_edge(value, met):
    assert classic.meets(value, row(most=-40)) is met


def test_negative_figure_under_a_lone_max_fails_unless_printed_as_is():
    assert not classic.meets(-0.5, row(most=4.5, figure="noise_gap_db"))
    assert classic.meets(-0.5, row(most=4.5, figure="noise_gap_db"), {"noise_gap_db"})


def test_figure_not_a_number_fails():
    assert not classic.meets(math.nan, row(most=2))
    assert not classic.meets(math.inf, row(least=40))


def test_rows_of_each_bench():
    assert [found.name for found in classic.rows("gain", "ss_m40")] == ["gain_error_pct"]
    names = [found.name for found in classic.rows("sndr", "ff_125")]
    assert sorted(names) == ["model_gap_db", "noise_gap_db", "settle_words", "sndr_db", "thd_dbc", "word_mismatches"]
    assert classic.as_printed("sndr") == {"noise_gap_db"}


def test_bench_without_rows_fails():
    with pytest.raises(classic.ClassicError):
        classic.rows("linear", "ss_m40")


SNDR = {"word_mismatches": 0, "sndr_db": 60.0, "thd_dbc": -62.0, "tone_dbfs": -6.0, "settle_words": 8}


def test_judged_sndr_without_the_model():
    lines = classic.judged("sndr", classic.corner("ss_m40"), SNDR)
    assert "row sndr_db: 60 against at least 40 dB: met" in lines
    assert "row settle_words: 8 against at most 8: met" in lines
    assert "row model_gap_db: not measured (the numpy loop is left out)" in lines
    assert not any("MISSED" in line for line in lines)


def test_judged_marks_a_missed_row():
    lines = classic.judged("sndr", classic.corner("ss_m40"), SNDR | {"settle_words": 9, "thd_dbc": -39.9})
    assert "row settle_words: 9 against at most 8: MISSED" in lines
    assert "row thd_dbc: -39.9 against at most -40 dBc: MISSED" in lines


def test_judged_without_a_figure_fails():
    found = {name: value for name, value in SNDR.items() if name != "sndr_db"}
    with pytest.raises(classic.ClassicError, match="sndr_db"):
        classic.judged("sndr", classic.corner("ss_m40"), found)


# runs

@pytest.mark.parametrize("bench", ["gain", "sndr"])
def test_post_script_failure_fails(tmp_path, bench):
    with pytest.raises(classic.ClassicError, match="failed in"):
        classic.post(bench, tmp_path)
    assert (tmp_path / "post.log").read_text()


def test_ngspice_error_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(".subckt modulator vin clk dout vcm vdd vss\nX1 vin dout sky130_fd_pr__no_such_device\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        classic.run("gain", classic.corner("tt_27"), path, tmp_path / "run")
    assert not (tmp_path / "run" / "post.log").exists()


@pytest.mark.long_run
def test_stand_in_loop_under_the_classic_library(tmp_path):
    """The ideal loop of the gain bench's stand-in holds no device of the kit, so its gain is its own."""
    netlist = standins.filled(standins.DC_STANDIN, tmp_path, standins.DC_KNOWN | {"GAIN": "1.03"})
    found, elapsed, wall = classic.run("gain", classic.corner("ss_m40"), netlist, tmp_path / "run")
    assert found["gain_error_pct"] == pytest.approx(3.0, abs=0.02)
    assert 0 < elapsed <= wall
    assert classic.judged("gain", classic.corner("ss_m40"), found) == [
        f"row gain_error_pct: {found['gain_error_pct']:g} against at most 2 %: MISSED"]
    assert ".temp -40" in (tmp_path / "run" / "bench.sp").read_text()
