"""Wrong decisions of the comparator over DC levels about its trip point, and its trip point after a decision of
each sign, at the comparator bench's or the loop's settings."""

import argparse
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poise_sigma import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CORNERS = {corner.name: corner for corner in ngspice.corners(LIMITS)}
PERIOD_NS = 50
CHANGE_NS = 5
READ_NS = 45
STEP_MV = 0.25
TOLERANCE_MV = 0.25
OVERDRIVE_MV = 30
PERIODS_BEFORE = 3
PERIODS_HELD = 3
BISECTION_END_MV = 50
BISECTION_STEPS = 9
WAVEFORM = "decision_sweep_q.txt"
RECORD = "decision_sweep_record.txt"
RECORD_COLUMNS = ["level_mv", "before_mv", "read", "q_v", "decision"]
POINTS = re.compile(r"^Transient timepoints = *(\S+)\s*$", re.M)


class SweepError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    options: tuple
    analysis: str


# The bench's settings are those of benches/comparator.sp, the loop's those of the loop benches.
SETTINGS = {
    "bench": Settings((".option klu",), "tran 50p {stop}n 0 50p"),
    "loop": Settings((".option klu", ".option trtol=1"), "tran 0.1n {stop}n 0 50n"),
}


def resolve(corner):
    """A corner as given, or one of the modulator's limits by name."""
    if isinstance(corner, ngspice.Corner):
        return corner
    if corner not in CORNERS:
        raise SweepError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def read_corner(path, name):
    """The named corner of a corner file, with the kit's models for it found.

    Only the named entry is checked, since a study's file may also hold corners that this script cannot run."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no corner file {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path} is not readable: {error}") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SweepError(f"{path} has no [[corner]] table")
    names = [entry.get("name") for entry in entries]
    if name not in names:
        raise SweepError(f"corner {name!r} is not one of {', '.join(map(str, names))} in {path}")
    if names.count(name) > 1:
        raise SweepError(f"{path} holds corner {name!r} {names.count(name)} times")
    entry = entries[names.index(name)]

    unknown = set(entry) - {"name", "process", "vdd", "temp", "res", "cap"}
    missing = {"name", "process", "vdd", "temp"} - set(entry)
    if unknown or missing:
        raise SweepError(f"corner {name} in {path}: unknown {sorted(unknown)}, missing {sorted(missing)}")
    try:
        corner = ngspice.Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                entry.get("res"), entry.get("cap"))
    except (TypeError, ValueError):
        raise SweepError(f"corner {name} in {path} gives a temperature or supply that is not a number") from None
    if not corner.vdd > 0:
        raise SweepError(f"corner {name} in {path} has a supply of {corner.vdd:g} V")
    try:
        corner.header()
    except (ValueError, ngspice.SimulationError) as error:
        raise SweepError(f"the kit's models for corner {name} in {path} cannot be loaded: {error}") from None
    return corner


def circuit(netlist, corner, source):
    """The comparator bench's circuit: its clock, INN at VDD/2 and the retimer's DECISION input on Q."""
    corner = resolve(corner)
    vdd = corner.vdd
    return [corner.header(), f".include {Path(netlist).resolve()}",
            f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
            f"VCLK clk 0 PULSE(0 {vdd:g} 25n 100p 100p 24.9n {PERIOD_NS}n)",
            f"VINN inn 0 {vdd / 2:g}", source,
            "XDUT inp inn clk q qb vdd vss comparator",
            f"VLOAD load 0 {vdd:g}",
            "XDATAP load q load load sky130_fd_pr__pfet_01v8 w=1.26 l=0.15",
            "XDATAN vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]


def bisection_deck(netlist, corner):
    """Single decisions as in the comparator bench, at reltol 1e-4, which gives one clean trip."""
    vdd = resolve(corner).vdd
    lines = ["* trip point of the comparator by bisection", ".param level=0"]
    lines += circuit(netlist, corner, f"VINP inp 0 {{{vdd / 2:g}+level}}")
    lines += [".option klu", ".option reltol=1e-4", ".control",
              f"let low = -{BISECTION_END_MV / 1000:g}", f"let high = {BISECTION_END_MV / 1000:g}",
              f"let half = {vdd / 2:g}", "",
              "* ends of the search"]
    for end, wrong, sign in (("low", "high", ">"), ("high", "low", "<")):
        lines += [f"alterparam level = $&{end}", "reset", "tran 50p 50n 0 50p",
                  f"meas tran decision find v(q) at={READ_NS}n", "set decision_text = \"$&decision\"",
                  "setplot const", "destroy all",
                  f"if $decision_text {sign} half",
                  f"  echo \"Error: the comparator decides {wrong} at the {end} end of the search\"", "  quit 1",
                  "end"]
    lines += ["", "* bisection", "let steps = 0", f"while steps < {BISECTION_STEPS}",
              "  let middle = (low + high) / 2", "  alterparam level = $&middle", "  reset",
              "  tran 50p 50n 0 50p", f"  meas tran decision find v(q) at={READ_NS}n",
              "  set decision_text = \"$&decision\"", "  setplot const", "  destroy all",
              "  if $decision_text > half", "    let high = middle", "  else", "    let low = middle", "  end",
              "  let steps = steps + 1", "end",
              "let trip_mv = (low + high) / 2 * 1000", "print trip_mv", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def read_bisection(log):
    """The bisection's trip point in mV from its log."""
    values = ngspice.figures(log).get("trip_mv", [])
    if len(values) != 1 or not np.isfinite(values[0]):
        raise SweepError(f"the bisection's log holds {len(values)} readable trip points, not one")
    return values[0]


def levels(centre_mv, span_mv):
    """Levels from span_mv below to span_mv above the centre, on the step's grid about VCM."""
    if not span_mv > 0:
        raise SweepError(f"span of {span_mv} mV; the sweep needs levels either side of the trip point")
    centre = round(centre_mv / STEP_MV)
    count = int(round(span_mv / STEP_MV))
    return [(centre + index) * STEP_MV for index in range(-count, count + 1)]


def schedule(level_list):
    """Input per period and the reads: three periods at 30 mV past the centre, then three at the level, after
    each sign, level by level upwards. Reads are (period, level_mv, before_mv, read)."""
    centre = (level_list[0] + level_list[-1]) / 2
    inputs, reads = [], []
    for level in level_list:
        for before in (OVERDRIVE_MV, -OVERDRIVE_MV):
            inputs += [centre + before] * PERIODS_BEFORE
            for read in range(1, PERIODS_HELD + 1):
                reads.append((len(inputs), level, before, read))
                inputs.append(level)
    return inputs, reads


def sweep_deck(netlist, corner, settings, level_list):
    """One transient over the whole sweep, with Q written out."""
    if settings not in SETTINGS:
        raise SweepError(f"settings {settings!r} are not one of {', '.join(SETTINGS)}")
    vdd = resolve(corner).vdd
    inputs, _ = schedule(level_list)
    volts = [f"{vdd / 2 + value / 1000:.6f}" for value in inputs]

    # A point at every period, changed or not, so that every clock edge follows the same breakpoints.
    points = [f"0 {volts[0]}"]
    for period in range(1, len(inputs)):
        start = period * PERIOD_NS
        points += [f"{start + CHANGE_NS}n {volts[period - 1]}", f"{start + CHANGE_NS + 1}n {volts[period]}"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    source = "VINP inp 0 PWL(" + "\n+ ".join(rows) + ")"

    lines = ["* decision sweep of the comparator"] + circuit(netlist, corner, source)
    lines += list(SETTINGS[settings].options)
    lines += [".control", "save v(q)", SETTINGS[settings].analysis.format(stop=len(inputs) * PERIOD_NS),
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORM} v(q)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveform(path):
    """(time in ns, Q in V) from the written waveform."""
    try:
        time, q = ngspice.read_vectors(path, ["v(q)"])
    except ngspice.SimulationError as error:
        raise SweepError(str(error)) from None
    return time * 1e9, q


def decisions(time, q, reads, vdd):
    """Record rows: Q at each read time, as the comparator bench's 'find v(q) at', against VDD/2."""
    rows = []
    for period, level, before, read in reads:
        at = period * PERIOD_NS + READ_NS
        if at > time[-1] or at < time[0]:
            raise SweepError(f"the waveform ends at {time[-1]:g} ns, before the read at {at:g} ns")
        value = float(np.interp(at, time, q))
        rows.append((level, before, read, value, int(value > vdd / 2)))
    return rows


def write_record(path, rows, title):
    lines = [f"# {title}", " ".join(RECORD_COLUMNS)]
    lines += [f"{level:g} {before:+g} {read} {value:.6f} {decision}" for level, before, read, value, decision in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Record rows; every level must hold each read after each sign exactly once."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no record {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != RECORD_COLUMNS:
        raise SweepError(f"{path} has no header line '{' '.join(RECORD_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            level, before, read, value, decision = float(words[0]), float(words[1]), int(words[2]), \
                float(words[3]), int(words[4])
        except (ValueError, IndexError):
            raise SweepError(f"unreadable row {number} of {path}: {line!r}") from None
        if len(words) != 5 or decision not in (0, 1) or before not in (OVERDRIVE_MV, -OVERDRIVE_MV) \
                or not 1 <= read <= PERIODS_HELD:
            raise SweepError(f"unreadable row {number} of {path}: {line!r}")
        rows.append((level, before, read, value, decision))
    keys = sorted((level, before, read) for level, before, read, _, _ in rows)
    if len(set(keys)) != len(keys):
        raise SweepError(f"{path} holds a read twice")
    for level in {key[0] for key in keys}:
        if sum(key[0] == level for key in keys) != 2 * PERIODS_HELD:
            raise SweepError(f"{path} lacks reads at {level:g} mV")
    return rows


def analyse(pairs):
    """{trip_mv, wrong_decisions, band_mv} of (level_mv, decision) pairs.

    Candidate trip points lie halfway between adjacent levels and half a step beyond either end, so the tolerance
    leaves out exactly the two levels beside a candidate. The best has the fewest wrong decisions outside the
    tolerance. A tie goes to the fewest wrong decisions counting every level, then to the candidate nearest the
    middle of the sweep, then to the lower. The band runs from the lowest to the highest level that holds a
    wrong decision, and its width counts one step for every level in it."""
    if not pairs:
        raise SweepError("no decisions to analyse")
    level = np.array([pair[0] for pair in pairs], dtype=float)
    high = np.array([pair[1] for pair in pairs])
    if not np.all(np.isin(high, (0, 1))):
        raise SweepError("a decision is neither 0 nor 1")
    grid = np.unique(level)
    if len(grid) < 2:
        raise SweepError("the decisions hold fewer than two levels")
    step = grid[1] - grid[0]
    if not np.allclose(np.diff(grid), step, rtol=0, atol=1e-6):
        raise SweepError("the levels are not evenly spaced")

    candidates = np.concatenate([[grid[0] - step / 2], (grid[:-1] + grid[1:]) / 2, [grid[-1] + step / 2]])
    middle = (grid[0] + grid[-1]) / 2
    best = None
    for trip in candidates:
        wrong = (high == 1) != (level > trip)
        outside = np.abs(level - trip) > TOLERANCE_MV + 1e-6
        key = (int(np.sum(wrong & outside)), int(np.sum(wrong)), round(abs(trip - middle), 6), trip)
        if best is None or key < best[0]:
            best = (key, wrong & outside)
    (count, _, _, trip), counted = best

    # A trip point beyond either end means the sweep never crossed it, which a clean sweep must not hide.
    if not grid[0] < trip < grid[-1]:
        raise SweepError(f"the best trip point, {trip:g} mV, lies beyond the sweep's levels of {grid[0]:g} to "
                         f"{grid[-1]:g} mV, so the sweep does not hold the comparator's trip")
    held = level[counted]
    found = {"trip_mv": float(trip), "wrong_decisions": count, "band_mv": 0.0}
    if count:
        found |= {"band_mv": float(held.max() - held.min() + step), "band_from_mv": float(held.min()),
                  "band_to_mv": float(held.max())}
    return found


def memory(rows):
    """{trip_after_high_mv, trip_after_low_mv, memory_mv} of record rows, from the first read after each sign.

    Only that read follows a decision of known sign, the last of the three periods 30 mV past the centre.
    memory_mv is the trip point after the low decisions less that after the high ones, so it is positive when the
    comparator leans towards its last decision."""
    found = {}
    for before, key in ((OVERDRIVE_MV, "trip_after_high_mv"), (-OVERDRIVE_MV, "trip_after_low_mv")):
        pairs = [(level, decision) for level, sign, read, _, decision in rows if sign == before and read == 1]
        found[key] = analyse(pairs)["trip_mv"]
    found["memory_mv"] = found["trip_after_low_mv"] - found["trip_after_high_mv"]
    return found


def patterns(rows, low, high):
    """A line for each level from low to high: its decisions after each sign, H or L in read order."""
    lines = []
    for level in sorted({row[0] for row in rows if low - 1e-6 <= row[0] <= high + 1e-6}):
        words = []
        for before in (OVERDRIVE_MV, -OVERDRIVE_MV):
            reads = sorted((read, decision) for at, sign, read, _, decision in rows if at == level and sign == before)
            words.append("".join("H" if decision else "L" for _, decision in reads) + f" after {before:+g} mV")
        lines.append(f"{level:g} mV: " + ", ".join(words))
    return lines


def cost(log):
    """(ngspice's elapsed seconds, analysis seconds, transient time points) from the rusage lines."""
    elapsed, analysis = ngspice.usage(log)
    points = POINTS.findall(log)
    if len(points) != 1:
        raise SweepError(f"the log holds {len(points)} transient time point counts, not one")
    return elapsed, analysis, int(float(points[0]))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="comparator netlist, extracted or schematic")
    parser.add_argument("corner", help="a corner of the corner file")
    parser.add_argument("folder", help="run folder of its own")
    parser.add_argument("--settings", choices=sorted(SETTINGS), required=True)
    parser.add_argument("--corners", default=LIMITS,
                        help="corner file, the modulator's limits unless given; the corner's vdd is the supply")
    parser.add_argument("--span-mv", type=float, default=15.0, help="levels this far either side of the trip point")
    parser.add_argument("--centre-mv", type=float, help="trip point to sweep about, in place of the bisection")
    options = parser.parse_args(arguments)
    if not Path(options.netlist).is_file():
        raise SweepError(f"no netlist {options.netlist}")
    corner = read_corner(options.corners, options.corner)
    folder = Path(options.folder)

    # trip point to sweep about
    centre, bisection_seconds = options.centre_mv, 0.0
    if centre is None:
        try:
            log = ngspice.simulate(bisection_deck(options.netlist, corner), folder / "bisection",
                                   timeout=None)
        except ngspice.SimulationError as error:
            said = re.findall(r"^Error: .*$", (folder / "bisection" / "bench.out").read_text(), re.M)
            raise SweepError(said[0] if said else str(error)) from None
        centre = read_bisection(log)
        bisection_seconds = ngspice.usage(log)[0]
        print(f"sweep.bisection_mv = {centre:.4f}")

    # sweep and record
    level_list = levels(centre, options.span_mv)
    log = ngspice.simulate(sweep_deck(options.netlist, corner, options.settings, level_list),
                           folder / "sweep", timeout=None)
    elapsed, analysis, points = cost(log)
    _, reads = schedule(level_list)
    time, q = read_waveform(folder / "sweep" / WAVEFORM)
    rows = decisions(time, q, reads, corner.vdd)
    record = folder / RECORD
    write_record(record, rows, f"{Path(options.netlist).name} at {corner.name} ({corner.vdd:g} V), "
                               f"{options.settings} settings")
    rows = read_record(record)

    figures = analyse([(level, decision) for level, _, _, _, decision in rows])
    print(f"sweep.trip_mv = {figures['trip_mv']:g}")
    print(f"sweep.wrong_decisions = {figures['wrong_decisions']}")
    print(f"sweep.band_mv = {figures['band_mv']:g}")
    for name, value in memory(rows).items():
        print(f"sweep.{name} = {value:g}")
    print(f"sweep.levels = {len(level_list)}")
    print(f"sweep.bisection_s = {bisection_seconds:g}")
    print(f"sweep.transient_s = {elapsed:g}")
    print(f"sweep.analysis_s = {analysis:g}")
    print(f"sweep.points = {points}")
    if figures["wrong_decisions"]:
        print("\n".join(patterns(rows, figures["band_from_mv"], figures["band_to_mv"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SweepError, ngspice.SimulationError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
