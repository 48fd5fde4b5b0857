"""Post script of the converter bench: start-up time, and VOUT, ripple, efficiency and phase timing in steady state.

    python3 benches/converter_post.py [--folder DIR]

converter_record.txt holds CLK, VIN, VOUT, the current drawn from VIN, the gates of the sixteen switches and the load
current, from an operating point at 0 V through VIN's rise and 35 periods after it. VIN is taken as applied when it
first passes 1 % of its final value. The steady-state figures come from the last 15 whole periods of the record."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402

RECORD = "converter_record.txt"
STAGES = 4
SWITCHES = ("input", "top_out", "bottom_out", "ground")
GATES = [f"{switch}_{stage}" for stage in range(STAGES) for switch in SWITCHES]
COLUMNS = ("v(clk)", "v(vin)", "v(vout)", "iin",
           *(f"v(xdut.xstage_{stage}.x{switch}.drive)" for stage in range(STAGES) for switch in SWITCHES),
           "@iload[current]")
# signoff writes the deck's probes of the gates in the extracted netlist's flat names
EXTRACTED_COLUMNS = ("v(clk)", "v(vin)", "v(vout)", "iin",
                     *(f"v(xdut.xstage_{stage}_x{switch}_drive)" for stage in range(STAGES) for switch in SWITCHES),
                     "@iload[current]")
PERIOD = 50e-9
# CLK's rising edges in the window lie a period apart, to within 5 %. Each is interpolated between time points,
# and where nothing else moves, ngspice may take a step of 2 ns or more over the bridge's 0.2 ns edge.
PERIOD_TOLERANCE = 2.5e-9
WINDOW_PERIODS = 15
# The deck runs this many periods after VIN is applied; a record that ends sooner was cut short.
RECORD_PERIODS = 35
END_TOLERANCE = 1e-9
# The start-up level is the 0.8 V of our own rows at VIN = 1.8 V, and the same fraction of VIN at other supplies,
# where a 2:1 stage gives at most VIN/2.
STARTED_FRACTION = 0.8 / 1.8
APPLIED_FRACTION = 0.01
# VIN and the load are DC once applied; a record in which either wanders this far was not the bench's.
STEADY_V = 1e-3
STEADY_LOAD = 0.01
# Two runs of seven whole periods, at the window's start and end, must agree this well. On the schematic at tt_27
# VOUT's mean over single periods scatters by 0.04 mV (rms) and the input power's by 0.4 %, and the two runs
# differed by 0.001 mV and 0.07 %. 1 mV more between runs 400 ns apart would put about 0.2 % of the output power
# into the 60 pF, and 2 % of input power keeps the efficiency within about 1.5 % of its settled value.
HALF_PERIODS = 7
STEADY_VOUT_V = 1e-3
STEADY_INPUT = 0.02
PHASE_FIGURES = {"dead_time_ns": "phase_dead_time_ns", "order_mismatches": "phase_order_mismatches",
                 "stage_delay_least_ns": "stage_delay_least_ns", "stage_delay_most_ns": "stage_delay_most_ns"}


class PostError(RuntimeError):
    pass


# record

def read(path):
    """{name: column} of the record, with 'time' and the short names clk, vin, vout, iin, load and the gates.

    The gates' columns are spelled as in the schematic or, every one of them, as in the extracted netlist."""
    # A header that can't be read here is refused by read_vectors, with the reason.
    columns = COLUMNS
    try:
        with open(path) as file:
            if file.readline().split()[1:] == list(EXTRACTED_COLUMNS):
                columns = EXTRACTED_COLUMNS
    except (OSError, UnicodeDecodeError):
        columns = COLUMNS
    try:
        columns = ngspice.read_vectors(path, columns)
    except ngspice.SimulationError as error:
        raise PostError(str(error)) from None
    names = ["time", "clk", "vin", "vout", "iin", *GATES, "load"]
    return dict(zip(names, columns))


def crossing(time, values, level, after=-math.inf):
    """The first time after a moment at which the values reach the level from below, interpolated; None if never."""
    above = (values >= level) & (time >= after)
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        return None
    index = rising[0]
    before, past = values[index] - level, values[index + 1] - level
    return float(time[index] + before / (before - past) * (time[index + 1] - time[index]))


def segment(time, values, start, stop):
    """(times, values) from start to stop, with the values at both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def mean(time, values, start, stop):
    """The time-weighted mean over [start, stop], the samples joined by straight lines."""
    times, found = segment(time, values, start, stop)
    return float(np.trapezoid(found, times) / (stop - start))


# figures

def applied(record):
    """(time at which VIN is applied, VIN's final value in V)."""
    time, vin = record["time"], record["vin"]
    stop = time[-1]
    if stop - time[0] < WINDOW_PERIODS * PERIOD:
        raise PostError(f"the record spans {1e9 * (stop - time[0]):.3f} ns, less than the window of "
                        f"{WINDOW_PERIODS} periods")
    start = stop - WINDOW_PERIODS * PERIOD
    _, window = segment(time, vin, start, stop)
    if np.ptp(window) > STEADY_V:
        raise PostError(f"VIN moves by {1e3 * np.ptp(window):.3g} mV in the window, so it is not a DC supply")
    final = float(np.mean(window))
    if final <= 0:
        raise PostError(f"VIN is {final:g} V in the window")
    if vin[0] > APPLIED_FRACTION * final:
        raise PostError(f"VIN starts at {vin[0]:.4g} V, not from 0 V")
    moment = crossing(time, vin, APPLIED_FRACTION * final)

    # Once within STEADY_V of its final value, VIN stays there.
    settled = np.flatnonzero(np.abs(vin - final) <= STEADY_V)[0]
    astray = np.flatnonzero(np.abs(vin[settled:] - final) > STEADY_V)
    if astray.size:
        moment_astray = time[settled + astray[0]]
        raise PostError(f"VIN is {vin[settled + astray[0]]:.4f} V at {1e9 * moment_astray:.3f} ns after settling "
                        f"at {final:.4f} V")
    if stop - moment < RECORD_PERIODS * PERIOD - END_TOLERANCE:
        raise PostError(f"the record ends {1e9 * (stop - moment):.3f} ns after VIN is applied, short of the "
                        f"deck's {RECORD_PERIODS} periods, so it was cut short")
    return moment, final


def window(record, supply):
    """(start, stop) of the last whole periods of the record, after checking CLK's edges there."""
    time = record["time"]
    stop = time[-1]
    start = stop - WINDOW_PERIODS * PERIOD
    edges = ngspice.rising_edges(time, record["clk"], supply)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size != WINDOW_PERIODS:
        raise PostError(f"CLK rises {edges.size} times in the window, not once in each of its {WINDOW_PERIODS} "
                        "periods")
    astray = np.flatnonzero(np.abs(np.diff(edges) - PERIOD) > PERIOD_TOLERANCE)
    if astray.size:
        raise PostError(f"CLK's rising edge at {1e9 * edges[astray[0] + 1]:.3f} ns comes "
                        f"{1e9 * (edges[astray[0] + 1] - edges[astray[0]]):.3f} ns after the one before, not "
                        f"{1e9 * PERIOD:g} ns")
    return start, stop


def startup(record, moment, supply):
    """Time from VIN applied until VOUT first reaches 0.8/1.8 of VIN, 0.8 V at 1.8 V."""
    time, vout = record["time"], record["vout"]
    level = STARTED_FRACTION * supply
    if np.any(vout[time <= moment] >= level):
        raise PostError(f"VOUT is at {level:.4g} V before VIN is applied at {1e9 * moment:.3f} ns")
    reached = crossing(time, vout, level, moment)
    if reached is None:
        raise PostError(f"VOUT never reaches {level:.4g} V (at most {np.max(vout):.4f} V), so the converter did "
                        "not start")
    return reached - moment


def steady(record, start, stop):
    """VOUT, ripple, load, output and input power over the window, after checking that it is in steady state."""
    time = record["time"]
    load = segment(time, record["load"], start, stop)[1]
    load_mean = float(np.mean(load))
    if not load_mean > 0:
        raise PostError(f"the load current is {1e6 * load_mean:.4g} uA in the window")
    if np.ptp(load) > STEADY_LOAD * load_mean:
        raise PostError(f"the load current moves by {1e6 * np.ptp(load):.4g} uA in the window, so it is not DC")

    output = record["vout"] * record["load"]
    supplied = record["vin"] * record["iin"]
    early, late = (start, start + HALF_PERIODS * PERIOD), (stop - HALF_PERIODS * PERIOD, stop)
    vouts = [mean(time, record["vout"], *part) for part in (early, late)]
    if abs(vouts[1] - vouts[0]) > STEADY_VOUT_V:
        raise PostError(f"VOUT's mean moves from {vouts[0]:.5f} V to {vouts[1]:.5f} V across the window, so the "
                        "record is not in steady state")
    inputs = [mean(time, supplied, *part) for part in (early, late)]
    if min(inputs) <= 0:
        raise PostError(f"the power drawn from VIN is {1e6 * min(inputs):.4g} uW over part of the window")
    if abs(inputs[1] - inputs[0]) > STEADY_INPUT * max(inputs):
        raise PostError(f"the power drawn from VIN moves from {1e6 * inputs[0]:.3f} to {1e6 * inputs[1]:.3f} uW "
                        "across the window, so the record is not in steady state")

    input_power = mean(time, supplied, start, stop)
    output_power = mean(time, output, start, stop)
    return {"vout_v": mean(time, record["vout"], start, stop),
            "ripple_mv": 1e3 * float(np.ptp(segment(time, record["vout"], start, stop)[1])),
            "efficiency_pct": 100 * output_power / input_power,
            "load_ua": 1e6 * load_mean, "input_uw": 1e6 * input_power, "output_uw": 1e6 * output_power}


def phase_figures(record, start, stop, judge=None):
    """The phase module's figures over the window, under the bench's names."""
    if judge is None:
        try:
            from poise_sigma.sizing import phases
        except ImportError as error:
            raise PostError(f"the phase figures need poise_sigma.sizing.phases, which cannot be imported: "
                            f"{error}") from None
        judge = phases.figures
    try:
        found = judge(record["time"], record["vin"], {name: record[name] for name in GATES}, start, stop)
    except ValueError as error:
        raise PostError(f"phases: {error}") from None
    if not isinstance(found, dict) or set(found) != set(PHASE_FIGURES):
        raise PostError(f"the phase figures are {found!r}, not {', '.join(PHASE_FIGURES)}")
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise PostError(f"the phase figure {name} is {value!r}, not a finite number")
    return {PHASE_FIGURES[name]: float(value) for name, value in found.items()}


def measure(folder, judge=None):
    """Lines 'name = value' of the bench's figures from the record in the folder."""
    record = read(Path(folder) / RECORD)
    moment, supply = applied(record)
    start, stop = window(record, supply)
    found = {"startup_ns": 1e9 * startup(record, moment, supply)}
    found |= steady(record, start, stop)
    phases = phase_figures(record, start, stop, judge)
    lines = [f"startup_ns = {found['startup_ns']:.3f}", f"vout_v = {found['vout_v']:.5f}",
             f"vout_per_vin = {found['vout_v'] / supply:.5f}",
             f"ripple_mv = {found['ripple_mv']:.4f}", f"efficiency_pct = {found['efficiency_pct']:.3f}",
             f"load_ua = {found['load_ua']:.4f}", f"input_uw = {found['input_uw']:.4f}",
             f"output_uw = {found['output_uw']:.4f}", f"vin_applied_ns = {1e9 * moment:.4f}"]
    lines += [f"{name} = {value:.6g}" for name, value in phases.items()]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", help="the run's folder; signoff's SIGNOFF_DIR when not given")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("converter_post: no --folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        lines = measure(folder)
    except (PostError, ValueError, OSError) as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
