"""The paper's loop in ngspice with an ideal comparator: its bits and its filtered output."""

import dataclasses
import re
from pathlib import Path

import numpy as np

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sizing" / "paper_loop.sp"
OUTPUT = "paper_loop.txt"
FILTERED_STEP = 10e-6
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
# A sample within this fraction of a rail is taken as settled. The rails are exact between edges.
RAIL = 1e-6
# No sample may come nearer a rising edge than the feedback's ramp and this much more.
RAMP = 1e-9
CLEARANCE = 1e-9


@dataclasses.dataclass
class LoopRun:
    bits: np.ndarray
    times: np.ndarray
    filtered: np.ndarray
    parameters: dict
    seconds: float
    analysis_seconds: float


def spice_number(text):
    """A SPICE number with its scale suffix (10meg, 50k, 10p); anything else raises ValueError."""
    match = NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def parameters(text):
    """{name: value as written} of every .param line of a deck."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in ASSIGNMENT.findall(line):
            if name.lower() in found:
                raise ValueError(f"the deck sets {name} twice")
            found[name.lower()] = value
    return found


def with_parameters(text, changes):
    """The deck with the values of some of its .param assignments replaced."""
    changes = {name.lower(): value for name, value in changes.items()}
    unknown = set(changes) - set(parameters(text))
    if unknown:
        raise ValueError(f"the deck has no parameter {', '.join(sorted(unknown))}")

    def line(match):
        return ASSIGNMENT.sub(lambda found: f"{found.group(1)}={changes.get(found.group(1).lower(), found.group(2))}",
                              match.group(0))

    return re.sub(r"(?im)^\.param\s+.*$", line, text)


def run(folder, deck=DECK, timeout=3600, **changes):
    """Run the loop with some parameters changed: its bits, the filtered output every 10 us, the parameters and
    ngspice's own time."""
    text = with_parameters(Path(deck).read_text(), {name: format_value(value) for name, value in changes.items()})
    used = {name: number_or_text(value) for name, value in parameters(text).items()}
    periods = whole_periods(used["tstop"], used["fclk"])

    folder = Path(folder)
    (folder / OUTPUT).unlink(missing_ok=True)
    log = ngspice.simulate(text, folder, timeout)
    seconds, analysis = ngspice.usage(log)
    times, dout, filtered = read(folder / OUTPUT)
    bits = decisions(times, dout, used["fclk"], used["vdd"], periods)
    grid = FILTERED_STEP * np.arange(1, int(np.floor(used["tstop"] / FILTERED_STEP * (1 + 1e-9))) + 1)
    return LoopRun(bits, grid, np.interp(grid, times, filtered), used, seconds, analysis)


def format_value(value):
    return repr(float(value)) if isinstance(value, (int, float)) else str(value)


def number_or_text(value):
    try:
        return spice_number(value)
    except ValueError:
        return value


def whole_periods(stop, clock):
    if not isinstance(stop, float) or not isinstance(clock, float) or stop <= 0 or clock <= 0:
        raise ValueError(f"tstop and fclk must be positive numbers, not {stop!r} and {clock!r}")
    periods = stop * clock
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise ValueError(f"tstop of {stop} s is {periods} periods, not a whole number")
    return int(round(periods))


def read(path):
    """time, dout and filtered from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "dout", "filtered"]:
        raise ngspice.SimulationError(f"{path.name} begins {lines[0][:60]!r}, not with time, dout and filtered")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ngspice.SimulationError(f"{path.name} holds a line that is not three numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path.name} is not rows of three finite numbers")
    return table.T


def decisions(times, dout, clock, vdd, periods):
    """One bit per period from DOUT sampled mid-period, after checking that each sample sits there."""
    period = 1 / clock
    if len(times) != periods:
        raise ngspice.SimulationError(f"{len(times)} samples of DOUT for {periods} periods")
    expected = period * np.arange(1, periods + 1)
    if np.max(np.abs(times - expected)) > 1e-6 * period:
        raise ngspice.SimulationError("the samples of DOUT are not at the multiples of the period")
    # rising edges of CLK at (n + 0.5) periods, as VCLK in the deck has them
    after_edge = (times / period - 0.5) % 1.0
    to_edge = np.minimum(after_edge, 1.0 - after_edge) * period
    if np.min(to_edge) < RAMP + CLEARANCE:
        raise ngspice.SimulationError(f"a sample of DOUT lies {np.min(to_edge):.3g} s from a rising edge of CLK")
    high = np.abs(dout - vdd) <= RAIL * vdd
    low = np.abs(dout) <= RAIL * vdd
    if not np.all(high | low):
        raise ngspice.SimulationError(f"{np.sum(~(high | low))} samples of DOUT sit between the rails")
    return high.astype(np.uint8)
