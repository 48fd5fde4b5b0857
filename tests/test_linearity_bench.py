"""The linearity bench and its post script, held against an ideal loop with a known bow."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import dc

import standins

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dc_post.py"
FRACTIONS = np.array(dc.LINEARITY_INPUTS)

# From 9 to 91 % of full scale a density of the stand-in lies within 1.5e-4 of its u, which the gain bench's
# tests hold against a model of the loop, so a level lies within 0.015 % of VDD. A least-squares line through
# the five inputs moves a point's distance from the line by at most 1.6 times the largest level error.
INL_TOLERANCE_PCT = 0.025

dc_post = standins.script("dc_post")


# runs of the deck

def simulate(folder, **changes):
    return standins.bench("linearity", folder, **changes)


def measure(folder):
    return ngspice.figures("\n".join(dc_post.measure("linearity", folder)))


def hand_inl_pct(bow):
    """The bow is symmetric about mid-scale, so the least-squares line keeps the straight part's slope and
    takes up the bow's mean. The INL is the bow's largest distance from its mean, in percent of full scale."""
    bows = bow * (1 - ((FRACTIONS - 0.5) / 0.4) ** 2)
    return float(100 * np.max(np.abs(bows - bows.mean())))


@pytest.fixture(scope="module")
def straight(tmp_path_factory):
    run = simulate(tmp_path_factory.mktemp("linearity"), GAIN="1.03", OFFSET="5m")
    return run, measure(run)


# known bow and straight line

def test_hand_value_of_the_bow():
    """The bow at 10, 25, 50, 75 and 90 % is 0, 0.609375, 1, 0.609375 and 0 times its mid-scale value, with a
    mean of 0.44375 times, so the middle point lies 0.55625 times the bow from the line."""
    assert hand_inl_pct(0.005) == pytest.approx(0.278125, abs=1e-12)


@pytest.mark.parametrize("bow", ["0.005", "-0.005"])
def test_bow_reads_its_hand_value(tmp_path, bow):
    found = measure(simulate(tmp_path, BOW=bow))
    assert found["inl_pct"] == [pytest.approx(hand_inl_pct(float(bow)), abs=INL_TOLERANCE_PCT)]


def test_straight_line_reads_near_zero(straight):
    _, found = straight
    assert 0 <= found["inl_pct"][0] < INL_TOLERANCE_PCT
    densities = [found[f"density_{index}"][0] for index in range(1, 6)]
    expected = 0.5 + 1.03 * (FRACTIONS + 0.005 / 1.8 - 0.5)
    assert densities == pytest.approx(expected, abs=1.5e-4)


# records changed after the run

def copy(straight, folder):
    run, _ = straight
    for index in range(1, 6):
        shutil.copy(dc_post.record_path(run, index), folder)
    return folder


def test_copied_records_read_as_the_run(straight, tmp_path):
    assert measure(copy(straight, tmp_path)) == straight[1]


def test_missing_record_fails(straight, tmp_path):
    folder = copy(straight, tmp_path)
    dc_post.record_path(folder, 5).unlink()
    with pytest.raises(dc_post.PostError, match="missing"):
        dc_post.measure("linearity", folder)


def test_extra_record_fails(straight, tmp_path):
    folder = copy(straight, tmp_path)
    shutil.copy(dc_post.record_path(folder, 5), dc_post.record_path(folder, 6))
    with pytest.raises(dc_post.PostError, match="more records than the 5 inputs"):
        dc_post.measure("linearity", folder)


def test_swapped_records_fail(straight, tmp_path):
    folder = copy(straight, tmp_path)
    second, fourth = dc_post.record_path(folder, 2), dc_post.record_path(folder, 4)
    second.rename(folder / "held.txt")
    fourth.rename(second)
    (folder / "held.txt").rename(fourth)
    with pytest.raises(dc_post.PostError, match="record 2 holds VIN = 1.3500 V, not 25 % of VDD"):
        dc_post.measure("linearity", folder)


def test_script_prints_figures(straight):
    run, found = straight
    done = subprocess.run([sys.executable, str(SCRIPT), "linearity", "--folder", str(run)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert ngspice.figures(done.stdout) == found
    assert set(found) == {"density_1", "density_2", "density_3", "density_4", "density_5", "inl_pct"}
