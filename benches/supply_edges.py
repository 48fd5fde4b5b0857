"""Spread and largest delay of the feedback edge after the falling edge of CLK, from the supply bench's record."""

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
# At VIN = VDD/2 the loop's limit cycles keep DOUT's density within a few hundredths of one half over the window;
# a density this far off comes from a stuck loop or another input.
DENSITY_TOLERANCE = 0.1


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


def clock_falls(columns):
    """The falling edges of CLK, one a period, each a whole number of periods after the first."""
    falls = crossings(columns, "clk", -1)
    if len(falls) != PERIODS:
        raise RecordError(f"the record holds {len(falls)} falling edges of CLK, not {PERIODS}")
    for index, fall in enumerate(falls):
        if abs(fall - falls[0] - index * PERIOD) > PERIOD_TOLERANCE:
            raise RecordError(f"the falling edge of CLK at {fall * 1e9:.4f} ns is not a whole number of "
                              f"{PERIOD * 1e9:g} ns periods after the first one")
    return falls


def per_period(columns, name, falls):
    """Each period's mid-rail crossings of a column, the period running from a falling edge of CLK to the next.

    A column that crosses twice in a period is a glitch, which fails."""
    edges = crossings(columns, name)
    ends = falls[1:] + [math.inf]
    found = []
    for fall, end in zip(falls, ends):
        inside = [edge for edge in edges if fall <= edge < end]
        if len(inside) > 1:
            raise RecordError(f"{name.upper()} crosses mid-rail {len(inside)} times in the period after the falling "
                              f"edge of CLK at {fall * 1e9:.4f} ns")
        found.append(inside)
    return found


def delays(columns):
    """Delay from each falling edge of CLK to the feedback edge that follows it in the same period.

    A period without a feedback edge gives none."""
    falls = clock_falls(columns)
    return [inside[0] - fall for fall, inside in zip(falls, per_period(columns, "feedback", falls)) if inside]


def unmatched(columns):
    """The first period in which DOUT toggles and FEEDBACK has no edge, or the other way round, as a message.

    Both come from the retimer after the same falling edge of CLK, so each toggle of DOUT has its feedback edge in
    the same period."""
    falls = clock_falls(columns)
    for fall, feedback, dout in zip(falls, per_period(columns, "feedback", falls), per_period(columns, "dout", falls)):
        if bool(feedback) != bool(dout):
            toggles, edge = ("toggles", "no FEEDBACK edge") if dout else ("does not toggle", "a FEEDBACK edge")
            return (f"in the period after the falling edge of CLK at {fall * 1e9:.4f} ns DOUT {toggles} and there is "
                    f"{edge}")
    return None


def density(columns):
    """Fraction of the time from the first falling edge of CLK on that DOUT lies above mid-rail, with each crossing
    placed by linear interpolation."""
    times, values, supply = columns["time"], columns["dout"], columns["vdd"]
    start = clock_falls(columns)[0]
    high = 0.0
    for index in range(len(times) - 1):
        begin, end = times[index], times[index + 1]
        before = values[index] - supply[index] / 2
        after = values[index + 1] - supply[index + 1] / 2
        if (before >= 0) == (after >= 0):
            pieces = [(begin, end, before >= 0)]
        else:
            crossing = begin + before / (before - after) * (end - begin)
            pieces = [(begin, crossing, before >= 0), (crossing, end, after >= 0)]
        high += sum(max(0.0, stop - max(first, start)) for first, stop, above in pieces if above)
    return high / (times[-1] - start)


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
    mismatch = unmatched(columns)
    if mismatch:
        raise RecordError(mismatch)
    share = density(columns)
    if abs(share - 0.5) > DENSITY_TOLERANCE:
        raise RecordError(f"DOUT is high {100 * share:.1f} % of the window at a mid-scale input, so the loop does "
                          "not work")
    spread = (max(found) - min(found)) * 1e9
    return [f"feedback_spread_ns = {spread:.4f}", f"feedback_delay_ns = {max(found) * 1e9:.4f}",
            f"feedback_edges = {len(found)}", f"dout_density = {share:.4f}"]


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
