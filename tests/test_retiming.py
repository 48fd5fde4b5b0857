"""The feedback edge of the modulator's schematic in the supply bench: retimed, and with the driver following
the comparator's SR latch directly."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
SCHEMATIC = ROOT / "build" / "spice" / "modulator.spice"
CONFIGURATION = ROOT / "signoff" / "modulator.toml"
# The clocked inverter's two clocked devices held on, so that the held node follows the decision at once.
BYPASS = {"Xgated_p held CLK stack_p VDD ": "Xgated_p held VSS stack_p VDD ",
          "Xgated_n held clock_b stack_n VSS ": "Xgated_n held VDD stack_n VSS "}

# The schematic's comparator decides wrongly near its trip at the bench's reltol, which turned the mid-scale
# limit cycle into a toggle and spread the bypassed edge by 1.6 to 5 ns, so the schematic runs at reltol 1e-4.
FINE = ".option reltol=1e-4"

specification = importlib.util.spec_from_file_location("supply_edges", ROOT / "benches" / "supply_edges.py")
supply_edges = importlib.util.module_from_spec(specification)
specification.loader.exec_module(supply_edges)


def spread(tmp_path, changes):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make first")
    text = SCHEMATIC.read_text()
    for old, new in changes.items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    netlist = tmp_path / "modulator.spice"
    netlist.write_text(text)
    run = tmp_path / "run"
    found = ngspice.run(DECK, netlist, run, extra=FINE)
    lines = supply_edges.measure(run)
    return found, ngspice.figures("\n".join(lines)) | {"run": run}


@pytest.fixture(scope="module")
def retimed(tmp_path_factory):
    return spread(tmp_path_factory.mktemp("retimed"), {})


def test_retimed_feedback_edge_holds_its_time(retimed):
    found, edges = retimed
    assert edges["feedback_edges"][0] >= 20
    assert edges["feedback_spread_ns"][0] < 0.5
    assert 5 < found["idd_ua"][0] < 40


def test_dout_is_the_complement_of_feedback(retimed):
    """Sampled 5 ns before each falling edge of CLK, where both have settled since the last one."""
    columns = supply_edges.read(retimed[1]["run"] / supply_edges.RECORD)
    times = columns["time"]
    samples, index = 0, 0
    for fall in supply_edges.crossings(columns, "clk", -1):
        while times[index] < fall - 5e-9:
            index += 1
        half = columns["vdd"][index] / 2
        assert (columns["dout"][index] > half) != (columns["feedback"][index] > half), f"at {times[index]:.4g} s"
        samples += 1
    assert samples == supply_edges.PERIODS


@pytest.fixture(scope="module")
def bypassed(tmp_path_factory):
    return spread(tmp_path_factory.mktemp("bypass"), BYPASS)[1]


@pytest.mark.xfail(strict=True, reason="at reltol 1e-4 the mid-scale limit cycle leaves Y far from the trip at "
                   "nearly every decision, so the driver after the SR latch spreads its edge by about 0.13 ns at "
                   "tt_27 and the 0.5 ns row does not catch it")
def test_feedback_after_the_latch_breaks_the_spread_row(bypassed):
    assert bypassed["feedback_spread_ns"][0] > 2 * 0.5


@pytest.mark.xfail(strict=True, reason="the driver after the SR latch spreads its edge by about 0.13 ns at tt_27 "
                   "in the mid-scale limit cycle at reltol 1e-4; several nanoseconds were expected")
def test_feedback_after_the_latch_spreads_by_several_nanoseconds(bypassed):
    assert bypassed["feedback_spread_ns"][0] > 2


def test_feedback_after_the_latch_fails_the_delay_row(bypassed, retimed):
    """The driver after the latch moves with the rising edge of CLK, 25 ns after the falling one."""
    limit = next(row["max"] for row in tomllib.loads(CONFIGURATION.read_text())["spec"]
                 if row["name"] == "feedback_delay_ns")
    assert retimed[1]["feedback_delay_ns"][0] < limit
    assert bypassed["feedback_delay_ns"][0] > 25 > 2 * limit
