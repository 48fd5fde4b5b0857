"""Cost of one clock period of the extracted modulator in the supply bench's loop, from ngspice's rusage."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poise_sigma import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 50
RISE_NS = 35
PHASE_NS = 5
POINTS_RECORD = "time_points.txt"
CORNERS = {corner.name: corner for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml")}
ANALYSIS = re.compile(r"^Transient analysis time = *(\S+)\s*$", re.M)
POINTS = re.compile(r"^Transient timepoints = *(\S+)\s*$", re.M)
ITERATIONS = re.compile(r"^Transient iterations = *(\S+)\s*$", re.M)
ACCEPTED = re.compile(r"^Accepted timepoints = *(\S+)\s*$", re.M)


class CostError(RuntimeError):
    pass


def deck(netlist, corner, periods, klu, step_limit_ns):
    """The supply bench's loop at mid-scale for a number of periods, with CLK's time points and rusage at the end."""
    if periods < 1:
        raise CostError(f"periods = {periods}; a cost needs at least one period")
    if corner not in CORNERS:
        raise CostError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    lines = ["* cost of one clock period of the modulator", CORNERS[corner].header(),
             f".include {Path(netlist).resolve()}",
             "VDD vdd 0 1.8", "VSS vss 0 0", "VIN vin 0 0.9",
             f"VCLK clk 0 PULSE(0 1.8 {RISE_NS:g}n 100p 100p 24.9n {PERIOD_NS}n)",
             "XDUT vin clk dout vcm vdd vss modulator",
             ".ic v(xdut.x)=0.9 v(xdut.y)=0.9 v(vcm)=0.9",
             ".option trtol=1", ".option noopiter"]
    if klu:
        lines.append(".option klu")
    lines += [".control", "save v(clk) v(dout)", f"tran 0.1n {periods * PERIOD_NS}n 0 {step_limit_ns}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {POINTS_RECORD} v(clk)",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def phases(times):
    """Accepted time points per period in the 5 ns after the rising edge, the 5 ns after the falling edge, and the rest.

    Only whole periods count, each from its rising edge; the time before the first rising edge is left out."""
    if len(times) < 2:
        raise CostError(f"the record holds {len(times)} time points")
    whole = int((times[-1] * 1e9 - RISE_NS) // PERIOD_NS)
    if whole < 1:
        raise CostError("the record holds no whole period after the first rising edge")
    found = {"after_rise": 0, "after_fall": 0, "rest": 0}
    for time in times:
        since = round(time * 1e9 - RISE_NS, 6)
        if not 0 <= since < whole * PERIOD_NS:
            continue
        offset = since % PERIOD_NS
        if offset < PHASE_NS:
            found["after_rise"] += 1
        elif PERIOD_NS / 2 <= offset < PERIOD_NS / 2 + PHASE_NS:
            found["after_fall"] += 1
        else:
            found["rest"] += 1
    return {name: count / whole for name, count in found.items()}


def read_points(path):
    """Times of the record that the deck writes; a missing, empty or garbled record raises."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    lines = path.read_text().strip("\n").split("\n")
    if lines[0].split() != ["time", "v(clk)"]:
        raise CostError(f"{path} names the columns {lines[0]!r}, not 'time v(clk)'")
    times = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            times.append(float(words[0]))
        except ValueError:
            raise CostError(f"{path} line {number} is not a time and a value: {line!r}") from None
    return times


def read(log, periods):
    """{ms_per_period, points_per_period, iterations_per_point} from an ngspice log; a missing figure raises."""
    found = {}
    for name, pattern in (("analysis", ANALYSIS), ("points", POINTS), ("iterations", ITERATIONS)):
        match = pattern.search(log)
        if match is None:
            raise CostError(f"the log has no '{pattern.pattern.split('=')[0].strip('^ *')}' line")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CostError(f"unreadable {name} figure {match.group(1)!r}") from None
    if found["points"] <= 0 or found["analysis"] <= 0:
        raise CostError("the log reports no time points or no analysis time")
    return {"ms_per_period": 1000 * found["analysis"] / periods, "points_per_period": found["points"] / periods,
            "iterations_per_point": found["iterations"] / found["points"]}


def accepted_points(log, times):
    """The record's times, once the record holds exactly the time points that ngspice accepted."""
    found = ACCEPTED.findall(log)
    if len(found) != 1:
        raise CostError(f"the log holds {len(found)} counts of accepted time points, not one")
    try:
        count = int(float(found[0]))
    except ValueError:
        raise CostError(f"unreadable count of accepted time points {found[0]!r}") from None
    if count != len(times):
        raise CostError(f"the record holds {len(times)} time points where ngspice accepted {count}")
    return times


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted modulator netlist")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder", help="run folder of its own")
    parser.add_argument("--periods", type=int, default=200)
    parser.add_argument("--klu", action="store_true")
    parser.add_argument("--step-limit-ns", type=float, default=PERIOD_NS)
    options = parser.parse_args(arguments)
    log = ngspice.simulate(deck(options.netlist, options.corner, options.periods, options.klu,
                                options.step_limit_ns), options.folder, timeout=3600)
    figures = read(log, options.periods)
    times = accepted_points(log, read_points(Path(options.folder) / POINTS_RECORD))
    figures |= {f"accepted_{name}": value for name, value in phases(times).items()}
    print(" ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
