"""The period-cost reader, on the rusage lines that ngspice printed for benches/period_cost.py on the extracted
modulator (20 periods at tt_27 with KLU), written out here with their neighbours of like names."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOG = """Total elapsed time (seconds) = 4.694 
Total iterations = 10061
Transient iterations = 9980
Transient timepoints = 3533
Total analysis time (seconds) = 4.28699
Transient analysis time = 4.25631
Transient load time = 3.00271
Transient iterations for the last time point = 0
"""
spec = importlib.util.spec_from_file_location("period_cost", ROOT / "benches" / "period_cost.py")
period_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(period_cost)


def test_figures_of_a_known_log():
    found = period_cost.read(LOG, 20)
    assert found["ms_per_period"] == pytest.approx(4256.31 / 20)
    assert found["points_per_period"] == pytest.approx(3533 / 20)
    assert found["iterations_per_point"] == pytest.approx(9980 / 3533)


def test_twice_the_periods_halve_the_cost():
    assert period_cost.read(LOG, 40)["ms_per_period"] == pytest.approx(period_cost.read(LOG, 20)["ms_per_period"] / 2)


@pytest.mark.parametrize("line", ["Transient analysis time", "Transient timepoints", "Transient iterations ="])
def test_a_missing_figure_fails(line):
    text = "\n".join(row for row in LOG.split("\n") if not row.startswith(line))
    with pytest.raises(period_cost.CostError):
        period_cost.read(text, 20)


def test_a_garbled_figure_fails():
    with pytest.raises(period_cost.CostError, match="unreadable"):
        period_cost.read(LOG.replace("Transient analysis time = 4.25631", "Transient analysis time = 4.2x631"), 20)


def test_no_analysis_time_fails():
    with pytest.raises(period_cost.CostError, match="no analysis time"):
        period_cost.read(LOG.replace("Transient analysis time = 4.25631", "Transient analysis time = 0"), 20)


def test_no_periods_and_an_unknown_corner_are_refused():
    with pytest.raises(period_cost.CostError, match="at least one"):
        period_cost.deck("modulator.spice", "tt_27", 0, True, 0.5)
    with pytest.raises(period_cost.CostError, match="not one of"):
        period_cost.deck("modulator.spice", "nokit_27", 10, True, 0.5)


def test_deck_runs_the_loop_at_trtol_1():
    text = period_cost.deck("modulator.spice", "ss_m40", 100, True, 0.5)
    assert ".option trtol=1" in text and ".option klu" in text and "tran 0.1n 5000n 0 0.5n" in text
    assert ".option klu" not in period_cost.deck("modulator.spice", "ss_m40", 100, False, 0.5)


# time points by phase of the period

def test_points_by_phase():
    # two whole periods from the rising edge at 35 ns: 3 after each rise, 2 after each fall, 1 between
    times = [0, 10e-9, 35e-9, 36e-9, 39.9e-9, 50e-9, 60e-9, 64e-9, 85e-9, 86e-9, 89e-9, 100e-9, 110e-9, 111e-9,
             135e-9, 140e-9]
    assert period_cost.phases(times) == {"after_rise": 3, "after_fall": 2, "rest": 1}


def test_points_of_a_partial_period_are_left_out():
    assert period_cost.phases([0, 36e-9, 84e-9, 85e-9, 90e-9]) == {"after_rise": 1, "after_fall": 0, "rest": 1}
    with pytest.raises(period_cost.CostError, match="no whole period"):
        period_cost.phases([0, 36e-9, 60e-9])


def test_a_garbled_points_record_fails(tmp_path):
    path = tmp_path / "time_points.txt"
    with pytest.raises(period_cost.CostError, match="missing"):
        period_cost.read_points(path)
    path.write_text("time v(clk)\n0 0\n1e-9 x1\n2e-9\n")
    with pytest.raises(period_cost.CostError, match="line 4"):
        period_cost.read_points(path)
    path.write_text("time v(dout)\n0 0\n")
    with pytest.raises(period_cost.CostError, match="columns"):
        period_cost.read_points(path)


def test_the_cost_deck_records_clk_at_the_loop_settings():
    text = period_cost.deck("modulator.spice", "tt_27", 100, True, period_cost.PERIOD_NS)
    assert "tran 0.1n 5000n 0 50n" in text and "wrdata time_points.txt v(clk)" in text
    assert text.count("rusage all") == 1


def test_the_record_must_hold_every_accepted_point():
    log = LOG + "Accepted timepoints = 3\n"
    assert period_cost.accepted_points(log, [0, 1e-9, 2e-9]) == [0, 1e-9, 2e-9]
    with pytest.raises(period_cost.CostError, match="holds 2 time points where ngspice accepted 3"):
        period_cost.accepted_points(log, [0, 1e-9])
    with pytest.raises(period_cost.CostError, match="0 counts"):
        period_cost.accepted_points(LOG, [0, 1e-9, 2e-9])
    with pytest.raises(period_cost.CostError, match="unreadable"):
        period_cost.accepted_points(LOG + "Accepted timepoints = three\n", [0])
