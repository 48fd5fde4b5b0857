"""The gain bench and its post script, held against an ideal loop of known gain and offset."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import dc, sinc3

import standins

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dc_post.py"
VDD = 1.8
PERIOD = 50e-9
# The CLK of the deck rises 35 ns into each period; the record ends 10 ns after the 383rd rising edge.
LAST_RISE = 35e-9 + 382 * PERIOD

# From 20 to 80 % of full scale a density of the stand-in lies within 5e-5 of its u (test_loop_model_density_error).
# The gain is twice the difference of two densities, so it reads within 2e-4 of the stand-in's, or 0.02 % in
# gain error. The offset is the mean of the two level errors referred to VIN, so it reads within 1.8 V times
# 5e-5, or 0.09 mV.
GAIN_TOLERANCE = 2e-4
GAIN_ERROR_TOLERANCE_PCT = 0.02
OFFSET_TOLERANCE_MV = 0.1

dc_post = standins.script("dc_post")


# runs of the deck and the script

def simulate(folder, **changes):
    return standins.bench("gain", folder, **changes)


def measure(folder):
    return ngspice.figures("\n".join(dc_post.measure("gain", folder)))


def post(*arguments, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, **environment))


# loop model

def model_density(u, delay=0.02):
    """Sinc3 density of the stand-in's loop in units of a period: the integrators from zero, DOUT low until
    the first falling edge of CLK 1.2 periods in, each decision reaching the feedback 1 ns later, and the
    first bit dropped."""
    w = 2 * u - 1
    first = second = 0.0
    feedback = -1.0

    def integrate(length):
        nonlocal first, second
        second += first * length + 0.5 * (w - feedback) * length**2 - 1.5 * feedback * length
        first += (w - feedback) * length

    integrate(1.2)
    bits = []
    for _ in range(382):
        decision = second > 0
        integrate(delay)
        feedback = 1.0 if decision else -1.0
        integrate(1 - delay)
        bits.append(int(decision))
    return float(np.dot(sinc3.weights(128), bits))


@pytest.mark.parametrize("least, most, bound", [(0.2, 0.8, 5e-5), (0.09, 0.91, 1.5e-4)])
def test_loop_model_density_error(least, most, bound):
    """The gain bench's inputs lie within 20 to 80 % of full scale at gains of 0.97 to 1.03 and offsets up to
    30 mV, and the linearity bench's within 9 to 91 %. Near 10 and 90 % the loop's patterns are long, and the
    error reaches 1.2e-4 at 89.75 %."""
    errors = [abs(model_density(u) - u) for u in np.linspace(least, most, 329)]
    assert max(errors) < bound


# gain and offset

@pytest.mark.parametrize("gain", [1.03, 0.97])
def test_gain_error_reads_either_way(tmp_path, gain):
    found = measure(simulate(tmp_path, GAIN=str(gain)))
    assert found["gain"] == [pytest.approx(gain, abs=GAIN_TOLERANCE)]
    assert found["gain_error_pct"] == [pytest.approx(3.0, abs=GAIN_ERROR_TOLERANCE_PCT)]


def test_inverted_sense_is_not_a_small_error(tmp_path):
    found = measure(simulate(tmp_path, GAIN="-1"))
    assert found["gain"] == [pytest.approx(-1, abs=GAIN_TOLERANCE)]
    assert found["gain_error_pct"] == [pytest.approx(200, abs=GAIN_ERROR_TOLERANCE_PCT)]


@pytest.mark.parametrize("gain, offset_mv", [("1", 5), ("1", -12), ("1.03", 30)])
def test_known_offset(tmp_path, gain, offset_mv):
    """At a gain of 1.03 the offset at the output is 30.9 mV, and the bench refers it to VIN."""
    found = measure(simulate(tmp_path, GAIN=gain, OFFSET=f"{offset_mv}m"))
    assert found["offset_mv"] == [pytest.approx(offset_mv, abs=OFFSET_TOLERANCE_MV)]
    assert found["gain"] == [pytest.approx(float(gain), abs=GAIN_TOLERANCE)]


# records written by the deck, then changed

@pytest.fixture(scope="module")
def records(tmp_path_factory):
    run = simulate(tmp_path_factory.mktemp("gain"), GAIN="1.03")
    return run, measure(run)


def copy(records, folder):
    run, _ = records
    for index in (1, 2):
        shutil.copy(dc_post.record_path(run, index), folder)
    return folder


def read_table(path):
    header, *rows = Path(path).read_text().split("\n")
    return header, np.array([row.split() for row in rows if row.strip()], dtype=float)


def write_table(path, header, table):
    rows = "".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in table)
    Path(path).write_text(header + "\n" + rows)


def change_table(folder, index, change):
    path = dc_post.record_path(folder, index)
    header, table = read_table(path)
    write_table(path, header, change(table))


def test_copied_records_read_as_the_run(records, tmp_path):
    """The rewritten table of record 1 reads the same, so the faults below fail for their own reason."""
    folder = copy(records, tmp_path)
    change_table(folder, 1, lambda table: table)
    assert measure(folder) == records[1]
    assert records[1]["gain_error_pct"] == [pytest.approx(3.0, abs=GAIN_ERROR_TOLERANCE_PCT)]


@pytest.mark.parametrize("index", [1, 2])
def test_missing_record_fails(records, tmp_path, index):
    folder = copy(records, tmp_path)
    dc_post.record_path(folder, index).unlink()
    with pytest.raises(dc_post.PostError, match="missing"):
        dc_post.measure("gain", folder)


def test_value_not_a_number_fails(records, tmp_path):
    folder = copy(records, tmp_path)
    path = dc_post.record_path(folder, 2)
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(dc_post.PostError, match="not a number"):
        dc_post.measure("gain", folder)


def test_last_line_cut_short_fails(records, tmp_path):
    folder = copy(records, tmp_path)
    path = dc_post.record_path(folder, 1)
    path.write_text(path.read_text()[:-30])
    with pytest.raises(dc_post.PostError, match="cut short"):
        dc_post.measure("gain", folder)


def test_wrong_column_names_fail(records, tmp_path):
    folder = copy(records, tmp_path)
    path = dc_post.record_path(folder, 2)
    header, rest = path.read_text().split("\n", 1)
    path.write_text(header.replace("v(vin)", "v(tmp)").replace("v(vdd)", "v(vin)").replace("v(tmp)", "v(vdd)")
                    + "\n" + rest)
    with pytest.raises(dc_post.PostError, match="names the columns"):
        dc_post.measure("gain", folder)


def test_record_one_rising_edge_short_fails(records, tmp_path):
    folder = copy(records, tmp_path)
    change_table(folder, 2, lambda table: table[table[:, 0] < LAST_RISE - 10e-9])
    with pytest.raises(dc_post.PostError, match="holds 382 decisions, not 383"):
        dc_post.measure("gain", folder)


def test_record_one_rising_edge_long_fails(records, tmp_path):
    """The last period of the record is repeated after its end."""
    def lengthen(table):
        last = table[table[:, 0] > table[-1, 0] - PERIOD].copy()
        last[:, 0] += PERIOD
        return np.vstack([table, last])

    folder = copy(records, tmp_path)
    change_table(folder, 1, lengthen)
    with pytest.raises(dc_post.PostError, match="holds 384 decisions, not 383"):
        dc_post.measure("gain", folder)


def test_extra_record_fails(records, tmp_path):
    folder = copy(records, tmp_path)
    shutil.copy(dc_post.record_path(folder, 2), dc_post.record_path(folder, 3))
    with pytest.raises(dc_post.PostError, match="more records than the 2 inputs"):
        dc_post.measure("gain", folder)


def test_record_further_beyond_fails(records, tmp_path):
    folder = copy(records, tmp_path)
    shutil.copy(dc_post.record_path(folder, 2), dc_post.record_path(folder, 4))
    with pytest.raises(dc_post.PostError):
        dc_post.measure("gain", folder)


def test_swapped_records_fail(records, tmp_path):
    folder = copy(records, tmp_path)
    first, second = dc_post.record_path(folder, 1), dc_post.record_path(folder, 2)
    first.rename(folder / "held.txt")
    second.rename(first)
    (folder / "held.txt").rename(second)
    with pytest.raises(dc_post.PostError, match="record 1 holds VIN = 1.3500 V, not 25 % of VDD"):
        dc_post.measure("gain", folder)


@pytest.mark.parametrize("shift_mv, fails", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_input_off_its_fraction(records, tmp_path, shift_mv, fails):
    """Record 2's VIN moved by the shift. Within 1 mV the bench takes the gain over the inputs as recorded."""
    def shift(table):
        table[:, 3] += 1e-3 * shift_mv
        return table

    folder = copy(records, tmp_path)
    change_table(folder, 2, shift)
    if fails:
        with pytest.raises(dc_post.PostError, match="record 2 holds VIN"):
            dc_post.measure("gain", folder)
    else:
        gain = records[1]["gain"][0] * 0.9 / (0.9 + 1e-3 * shift_mv)
        assert measure(folder)["gain"] == [pytest.approx(gain, abs=2e-6)]


@pytest.mark.parametrize("column, name, step_mv, fails", [
    (3, "VIN", 1.1, True), (3, "VIN", 0.9, False), (4, "VDD", 1.1, True), (4, "VDD", 0.9, False),
])
def test_moving_source(records, tmp_path, column, name, step_mv, fails):
    """One sample of the record is moved by the step."""
    def step(table):
        table[1000, column] += 1e-3 * step_mv
        return table

    folder = copy(records, tmp_path)
    change_table(folder, 1, step)
    if fails:
        with pytest.raises(dc_post.PostError, match=f"{name} moves by 1.1 mV"):
            dc_post.measure("gain", folder)
    else:
        assert measure(folder)["gain_error_pct"] == [pytest.approx(records[1]["gain_error_pct"][0], abs=1e-4)]


def test_unknown_kind_fails(records, tmp_path):
    with pytest.raises(dc_post.PostError, match="not one of"):
        dc_post.measure("sine", copy(records, tmp_path))


# the script as a process

def test_script_prints_figures(records):
    run, found = records
    done = post("gain", "--folder", str(run))
    assert done.returncode == 0, done.stderr
    printed = ngspice.figures(done.stdout)
    assert printed == found
    assert set(printed) == {"density_1", "density_2", "gain", "gain_error_pct", "offset_mv"}


def test_script_reads_the_signoff_folder(records):
    run, found = records
    done = post("gain", SIGNOFF_DIR=str(run))
    assert done.returncode == 0, done.stderr
    assert ngspice.figures(done.stdout) == found


def test_script_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), "gain"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode != 0
    assert "no --folder and no SIGNOFF_DIR" in done.stderr


def test_script_fails_on_a_missing_record(records, tmp_path):
    folder = copy(records, tmp_path)
    dc_post.record_path(folder, 2).unlink()
    done = post("gain", "--folder", str(folder))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "dc_record_2.txt is missing" in done.stderr


@pytest.mark.parametrize("index, shift_mv, fails", [(1, 1.1, True), (2, 1.1, True), (2, -1.1, True), (2, 0.9, False)])
def test_records_at_other_supplies(records, tmp_path, index, shift_mv, fails):
    """One record's VDD, and its VIN with it so that the input stays at its fraction, moved by the shift."""
    def shift(table):
        fraction = table[0, 3] / table[0, 4]
        table[:, 4] += 1e-3 * shift_mv
        table[:, 3] = fraction * table[:, 4]
        return table

    folder = copy(records, tmp_path)
    change_table(folder, index, shift)
    if fails:
        with pytest.raises(dc_post.PostError, match="the records hold VDD from"):
            dc_post.measure("gain", folder)
    else:
        assert measure(folder)["gain"]
