"""The comparator bench's measurements, held against a stand-in of known offset and delays."""

import math
from pathlib import Path

import pytest

from poise_sigma import ngspice
from poise_sigma.blocks import retimer

import standins
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator.sp"
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
RETIMER = ROOT / "build" / "spice" / "retimer.spice"
CHARGE = ROOT / "tests" / "cases" / "decision_charge.sp"
OLD_LOAD = ["XDRIVEP feedback q load load sky130_fd_pr__pfet_01v8 w=4.5 l=0.15",
            "XDRIVEN feedback q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15"]
KNOWN = {"OFFSET": "0.007", "CLOCKED": "digital_clock", "CLOCK_DELAY": "2.0n", "FAST_DELAY": "1.0n",
         "RISE_DELAY": "1.0n", "FALL_DELAY": "2.0n", "CURRENT": "5u"}
# 1 mV takes the 2.0 ns flip-flop and 10 mV the 1.0 ns one
TAU_PS = 1000 / math.log(10)


def standin(folder, **changes):
    return standins.filled(STANDIN, folder, KNOWN | changes)


def run_standin(tmp_path, **changes):
    return ngspice.run(DECK, standin(tmp_path, **changes), tmp_path / "run")


def test_known_delays_and_offset(tmp_path):
    found = run_standin(tmp_path)
    assert found["resolve_rise_ns"][0] == pytest.approx(3.0, rel=0.05)
    assert found["resolve_fall_ns"][0] == pytest.approx(4.0, rel=0.05)
    assert found["resolve_ns"] == pytest.approx([3.0, 4.0], rel=0.05)
    assert found["offset_mv"][0] == pytest.approx(7.0, abs=0.01)
    assert found["tau_ps"] == pytest.approx([TAU_PS, TAU_PS], rel=0.02)


def test_known_supply_current(tmp_path):
    """The stand-in draws 5 uA while CLK is high, which is 200 ns of the 375 ns window."""
    found = run_standin(tmp_path)
    assert found["holding_ua"][0] == pytest.approx(5.0, rel=0.01)
    assert found["idd_ua"][0] == pytest.approx(5.0 * 200 / 375, rel=0.02)


def test_slower_fall_is_reported_as_fall(tmp_path):
    found = run_standin(tmp_path, RISE_DELAY="2.0n", FALL_DELAY="1.0n", OFFSET="-0.012")
    assert found["resolve_rise_ns"][0] == pytest.approx(4.0, rel=0.05)
    assert found["resolve_fall_ns"][0] == pytest.approx(3.0, rel=0.05)
    assert found["offset_mv"][0] == pytest.approx(-12.0, abs=0.01)


def test_falling_clock_edge_gives_another_answer(tmp_path):
    try:
        found = run_standin(tmp_path, CLOCKED="inverted_clock")
    except ngspice.SimulationError:
        return
    assert not any(value == pytest.approx(3.0, rel=0.05) for value in found.get("resolve_ns", []))


def test_swapped_outputs_fail(tmp_path):
    text = standin(tmp_path).read_text().replace("[q qb] level", "[qb q] level")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, swapped, tmp_path / "run")


def test_offset_just_inside_search_range(tmp_path):
    found = run_standin(tmp_path, OFFSET="0.099")
    assert found["offset_mv"][0] == pytest.approx(99.0, abs=0.01)


@pytest.mark.parametrize("offset", ["0.09999", "-0.09999"])
def test_offset_within_one_step_of_search_ends(tmp_path, offset):
    """10 uV inside either end, less than the last bracket of 12.2 uV that 14 steps leave."""
    found = run_standin(tmp_path, OFFSET=offset)
    assert found["offset_mv"][0] == pytest.approx(float(offset) * 1000, abs=0.01)


@pytest.mark.parametrize("offset", ["0.101", "-0.101"])
def test_offset_just_past_search_range_fails(tmp_path, offset):
    with pytest.raises(ngspice.SimulationError):
        run_standin(tmp_path, OFFSET=offset)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, tmp_path / "absent.spice", tmp_path / "run")


def test_deck_without_its_cells_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(line for line in DECK.read_text().split("\n") if not line.startswith(".include")))
    with pytest.raises(ngspice.SimulationError, match="exactly once"):
        ngspice.run(deck, standin(tmp_path), tmp_path / "run")


def load_lines():
    """The deck's instance lines other than the comparator's."""
    lines = DECK.read_text().split("\n")
    return [line for line in lines if line[:1].upper() == "X" and line.split()[0].upper() != "XDUT"]


def bench_devices():
    """(name, drain, gate, source, body, model, w, l) of each kit device that the deck adds to the comparator."""
    found = []
    for line in load_lines():
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        found.append((*words[:6], float(sizes["w"]), float(sizes["l"])))
    return found


def test_load_is_the_retimers_decision_input():
    """Q carries the gates of the retimer's data devices and QB nothing, all off the comparator's supply."""
    wanted = sorted((f"sky130_fd_pr__{part.parameters['model']}", part.parameters["w"], part.parameters["l"])
                    for part in retimer.PARTS if part.nets["G"] == "DECISION"
                    for _ in range(part.parameters["fingers"]))
    devices = bench_devices()
    assert sorted((model, w, l) for _, _, gate, _, _, model, w, l in devices if gate.lower() == "q") == wanted
    assert len(devices) == len(wanted)
    for name, drain, _, source, body, *_ in devices:
        assert drain == source and body == source, name
        assert {drain, source, body}.isdisjoint({"vdd", "q", "qb"}), name


def gate_charge(folder, load):
    """Figures of the charge deck: the charge per volt, in fF, that the retimer's DECISION input and the given
    load lines draw for the same edges of Q."""
    assert RETIMER.is_file(), "run 'make' first: the retimer's schematic is missing"
    deck = Path(folder) / "charge.sp"
    deck.write_text(CHARGE.read_text().replace("BENCH_LOAD", "\n".join(load)))
    return ngspice.run(deck, RETIMER, Path(folder) / "run")


def test_load_draws_the_retimers_gate_charge(tmp_path):
    found = gate_charge(tmp_path, load_lines())
    for edge in ("rising", "falling"):
        assert found[f"bench_{edge}_ff"][0] == pytest.approx(found[f"retimer_{edge}_ff"][0], rel=0.02)
        assert found[f"retimer_{edge}_ff"][0] == pytest.approx(1.9, rel=0.1)


def test_old_feedback_driver_load_is_told_apart(tmp_path):
    found = gate_charge(tmp_path, OLD_LOAD)
    assert found["bench_rising_ff"][0] > 3 * found["retimer_rising_ff"][0]


def test_nan_figure_is_kept():
    assert math.isnan(ngspice.figures("resolve_ns = nan\n")["resolve_ns"][0])


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(standin(tmp_path).read_text().replace(".ends", ""))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, garbled, tmp_path / "run")


def test_extracted_with_unequal_latch_outputs_reports_a_time(tmp_path):
    """0.5 fF more on one latch output moves the trip point; the bench must still measure both signs."""
    assert EXTRACTED.is_file(), "run 'make extracted' first: the extracted comparator is missing"
    plain = ngspice.run(DECK, EXTRACTED, tmp_path / "plain")
    text = EXTRACTED.read_text()
    loaded = tmp_path / "loaded.spice"
    loaded.write_text(text.replace("\n.ends", "\nCunequal latch_p VSS 0.5f\n.ends", 1))
    found = ngspice.run(DECK, loaded, tmp_path / "loaded")
    assert len(found["resolve_ns"]) == 2 and all(math.isfinite(value) and value > 0 for value in found["resolve_ns"])
    assert abs(found["offset_mv"][0] - plain["offset_mv"][0]) > 0.2
