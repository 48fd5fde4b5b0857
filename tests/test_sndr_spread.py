"""The statistics behind the sndr bench's gap rows, on a few draws."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sndr_spread  # noqa: E402


def test_a_draw_of_the_spread_itself_has_no_gap(tmp_path):
    """Draws at the 16 runs' own trip points and phases reproduce them, so none falls below their least."""
    shape = sndr_spread.sndr_post.form("short")
    loops, _ = sndr_spread.sndr_post.measured_loops(sndr_spread.NETLIST, sndr_spread.sndr_post.corner_of("tt_27"),
                                                    tmp_path)
    spread = sndr_spread.sndr_post.model_runs(loops, shape)
    gaps = [sndr_spread.sndr_post.gaps(run, spread) for run in spread]
    assert max(gap["model_gap_db"] for gap in gaps) == 0
    assert sorted(gap["noise_gap_db"] for gap in gaps)[7] <= 0 <= sorted(gap["noise_gap_db"] for gap in gaps)[8]


def test_corner_statistics_of_a_few_draws(tmp_path):
    found = sndr_spread.corner_statistics("ff_125", sndr_spread.NETLIST, tmp_path, 4, np.random.default_rng(7))
    assert found["corner"] == "ff_125"
    assert found["spread_sndr_db"][0] <= found["spread_sndr_db"][1]
    assert found["draw_sndr_db"][0] <= found["draw_sndr_db"][1]
    assert found["model_gap_most_db"] >= 0 and 0 <= found["below_floor_pct"] <= 100
    assert found["noise_gap_db"][0] <= found["noise_gap_db"][1]


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "nokit_27"], "no corner 'nokit_27'"),
    (["missing.spice", "--corners", "tt_27"], "is missing"),
])
def test_a_bad_input_fails(arguments, message, tmp_path, capsys):
    assert sndr_spread.main([*arguments, "--draws", "2", "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
