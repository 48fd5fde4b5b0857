"""Spread of the feedback edge's delay after the falling edge of CLK, from the supply bench's record."""

import math
import os
import sys
from pathlib import Path

RECORD = "supply_window.txt"
COLUMNS = ("time", "clk", "feedback", "dout", "vdd")
PERIODS = 256
PERIOD = 50e-9
# every falling edge of CLK lies a whole number of periods from the first to within this
PERIOD_TOLERANCE = 10e-12


class RecordError(Exception):
    pass


def read(path):
    """{column: [values]} of a record written by wrdata with one time scale and the vector names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RecordError(f"{path} is empty")
    if not text.endswith("\n"):
        raise RecordError(f"{path} ends in the middle of a line, so it was cut short")
    lines = text.strip("\n").split("\n")
    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise RecordError(f"{path} names the columns {' '.join(names)}, not {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise RecordError(f"{path} line {number} holds {len(words)} values, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number} holds a value that is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number} holds a value that is not finite: {line.strip()}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise RecordError(f"{path} holds {len(times)} time points")
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if after <= before:
            raise RecordError(f"{path} line {number}: time {after:g} does not follow {before:g}")
    if min(columns["vdd"]) <= 0:
        raise RecordError(f"{path} holds a supply of {min(columns['vdd']):g} V")
    return columns


def crossings(columns, name, direction=0):
    """Times at which a column crosses half the supply, by linear interpolation.

    direction is -1 for falling crossings, +1 for rising ones and 0 for both."""
    times, values, supply = columns["time"], columns[name], columns["vdd"]
    found = []
    for index in range(len(times) - 1):
        before = values[index] - supply[index] / 2
        after = values[index + 1] - supply[index + 1] / 2
        if (before >= 0) == (after >= 0):
            continue
        rising = after >= 0
        if direction and rising != (direction > 0):
            continue
        fraction = before / (before - after)
        found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


def delays(columns):
    """Delay from each falling edge of CLK to the feedback edge that follows it in the same period.

    A period without a feedback edge gives none. A feedback that crosses twice in a period is a glitch, which fails."""
    falls = crossings(columns, "clk", -1)
    if len(falls) != PERIODS:
        raise RecordError(f"the record holds {len(falls)} falling edges of CLK, not {PERIODS}")
    for index, fall in enumerate(falls):
        if abs(fall - falls[0] - index * PERIOD) > PERIOD_TOLERANCE:
            raise RecordError(f"the falling edge of CLK at {fall * 1e9:.4f} ns is not a whole number of "
                              f"{PERIOD * 1e9:g} ns periods after the first one")
    edges = crossings(columns, "feedback")
    ends = falls[1:] + [math.inf]
    found = []
    for fall, end in zip(falls, ends):
        inside = [edge for edge in edges if fall <= edge < end]
        if len(inside) > 1:
            raise RecordError(f"FEEDBACK crosses mid-rail {len(inside)} times in the period after the falling "
                              f"edge of CLK at {fall * 1e9:.4f} ns")
        if inside:
            found.append(inside[0] - fall)
    return found


def measure(folder):
    """Lines 'name = value' for the record in the folder."""
    columns = read(Path(folder) / RECORD)
    outputs = crossings(columns, "dout")
    if len(outputs) < 2:
        raise RecordError(f"DOUT crosses mid-rail {len(outputs)} times in the window, so the loop does not toggle")
    found = delays(columns)
    if len(found) < 2:
        raise RecordError(f"FEEDBACK has {len(found)} edges after a falling edge of CLK in the window, "
                          "and a spread needs two")
    spread = (max(found) - min(found)) * 1e9
    return [f"feedback_spread_ns = {spread:.4f}", f"feedback_edges = {len(found)}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set, so the run's folder is unknown", file=sys.stderr)
        return 1
    try:
        lines = measure(folder)
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
