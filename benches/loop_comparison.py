"""DC figures of the numpy loop fed the extracted modulator's own R and C, as ngspice measures them at each corner.

    python3 benches/loop_comparison.py [NETLIST] [--corners NAME ...] [--folder DIR] [--out TABLE.rst]
"""

import argparse
import concurrent.futures
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import dc, passives, study  # noqa: E402
from poise_sigma.sizing.loop import Loop, simulate  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "modulator.spice"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CELL = "modulator"
CORNERS = ("tt_27", "ss_m40", "ff_125")
WORKERS = 2
TIMEOUT = 300

# the long run of the sizing study's evaluate()
LONG_PERIODS = 20000
LONG_SETTLE = 2000

# Trip points of the extracted comparator relative to VCM, in mV, from the decision sweep at the bench's settings
# (Comparator, section "Decisions near the trip point"). Other corners were not swept and need --trip.
TRIP_MV = {"tt_27": -9.125, "tt_125": -9.375, "ff_125": -8.875, "ss_m40": -8.125}

# the loop's nets and the resistors between them, first end first
NETS = ("vin", "feedback", "x", "y", "vcm", "vdd", "vss")
CHAINS = {"rin": ("vin", "x"), "rfb": ("feedback", "x"), "r2": ("x", "y"),
          "divider_high": ("vdd", "vcm"), "divider_low": ("vcm", "vss")}
CAPACITORS = ("x", "y", "vcm")
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.I)


class ComparisonError(RuntimeError):
    pass


class Device(NamedTuple):
    name: str
    nets: tuple
    model: str
    parameters: dict
    text: tuple       # the parameter words as they stand


class Extracted(NamedTuple):
    chains: dict      # {name: [Device, ...] from the first end of CHAINS[name]}
    mims: dict        # {net: [Device, ...]}
    wiring: dict      # {net: farads of extracted wiring capacitance to any other net}


# the netlist

def cell_lines(path, cell=CELL):
    """Element lines of the cell's subcircuit, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    joined = []
    for line in path.read_text().split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, lines, closed = False, [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and words[0].lower() == ".ends":
            closed = True
            break
        elif inside:
            lines.append(line)
    if not inside or not closed:
        raise ComparisonError(f"{path} holds no whole subcircuit {cell}")
    return lines


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ComparisonError(f"cannot read {text!r} as a number in: {line}") from None
    if not math.isfinite(value):
        raise ComparisonError(f"{text!r} is not a finite number in: {line}")
    return value


def devices(lines):
    """(resistors, MiMs, wiring capacitors) of the element lines. Transistors are passed over."""
    resistors, mims, wiring = [], [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise ComparisonError(f"a wiring capacitor needs two nets and a value: {line}")
            wiring.append((words[1].lower(), words[2].lower(), number(words[3], line)))
            continue
        if kind != "X":
            raise ComparisonError(f"element {words[0]} is neither a device nor a wiring capacitor; wire resistance "
                                  f"is not read: {line}")
        positional = [word for word in words if "=" not in word]
        text = tuple(word for word in words if "=" in word)
        parameters = {}
        for word in text:
            key, _, value = word.partition("=")
            parameters[key.lower()] = number(value, line)
        if len(positional) < 3:
            raise ComparisonError(f"an instance needs nets and a model: {line}")
        device = Device(words[0], tuple(net.lower() for net in positional[1:-1]), positional[-1], parameters, text)
        if RESISTOR.fullmatch(device.model):
            resistors.append(checked(device, 3, line))
        elif MIM.fullmatch(device.model):
            mims.append(checked(device, 2, line))
    return resistors, mims, wiring


def checked(device, nets, line):
    if len(device.nets) != nets:
        raise ComparisonError(f"{device.name} has {len(device.nets)} nets, not {nets}: {line}")
    needed = {"l"} | ({"w"} if MIM.fullmatch(device.model) or RESISTOR.fullmatch(device.model).group(1) is None
                      else set())
    missing = needed - set(device.parameters)
    if missing:
        raise ComparisonError(f"{device.name} has no {', '.join(sorted(missing))}: {line}")
    if device.parameters.get("mult", 1) != 1 or device.parameters.get("m", 1) != 1:
        raise ComparisonError(f"{device.name} is multiplied, which the measurement does not repeat: {line}")
    return device


def chains(resistors):
    """{name: segments from the first end to the second} of the resistors between the loop's nets."""
    segments = [device for device in resistors if device.nets[0] != device.nets[1]]
    touching = {}
    for device in segments:
        if device.nets[2] != "vss":
            raise ComparisonError(f"{device.name} has its body on {device.nets[2]}, not VSS")
        for net in device.nets[:2]:
            touching.setdefault(net, []).append(device)

    found, used = {}, set()
    for start in NETS:
        for first in touching.get(start, []):
            path, net, device = [], start, first
            while True:
                path.append(device)
                net = device.nets[1] if device.nets[0] == net else device.nets[0]
                if net in NETS:
                    break
                others = [other for other in touching[net] if other is not device]
                if len(others) != 1:
                    raise ComparisonError(f"net {net} joins {len(others) + 1} resistor segments, not 2")
                device = others[0]
            ends = (start, net)
            key = frozenset(device.name for device in path)
            if key in used:
                continue
            used.add(key)
            name = next((name for name, pair in CHAINS.items() if set(pair) == set(ends)), None)
            if name is None:
                raise ComparisonError(f"a resistor of {', '.join(d.name for d in path)} runs between "
                                      f"{ends[0].upper()} and {ends[1].upper()}, which the loop does not have")
            if name in found:
                raise ComparisonError(f"two resistors run between {ends[0].upper()} and {ends[1].upper()}")
            found[name] = path if ends[0] == CHAINS[name][0] else path[::-1]

    missing = [name for name in CHAINS if name not in found]
    if missing:
        raise ComparisonError("no resistor for " + ", ".join(
            f"{name} ({CHAINS[name][0].upper()} to {CHAINS[name][1].upper()})" for name in missing))
    placed = {device.name for path in found.values() for device in path}
    stray = [device.name for device in segments if device.name not in placed]
    if stray:
        raise ComparisonError(f"{', '.join(stray)} lie on no path between the loop's nets")
    return {name: found[name] for name in CHAINS}


def extracted(path, cell=CELL):
    """The loop's resistors, MiM capacitors and wiring capacitance in the cell's extracted netlist."""
    resistors, mims, wiring = devices(cell_lines(path, cell))
    placed = {net: [] for net in CAPACITORS}
    for device in mims:
        if device.nets[0] == device.nets[1]:
            continue
        plates = set(device.nets)
        node = next((net for net in CAPACITORS if plates == {net, "vss"}), None)
        if node is None:
            raise ComparisonError(f"MiM {device.name} lies between {' and '.join(device.nets)}, not from X, Y or "
                                  f"VCM to VSS")
        placed[node].append(device)
    empty = [net.upper() for net, found in placed.items() if not found]
    if empty:
        raise ComparisonError(f"no MiM capacitor on {', '.join(empty)}")
    # Coupling between two of the loop's nodes counts at both.
    totals = {net: sum(value for a, b, value in wiring if net in (a, b) and a != b) for net in CAPACITORS}
    return Extracted(chains(resistors), placed, totals)


# R and C at a corner

def include(loop):
    """The devices file of the passives deck: each resistor of the loop as it stands, its ends renamed high_k and
    low_k and its inner nets middle_k_j, and the size of the loop's MiM unit."""
    sizes = {(device.parameters["w"], device.parameters["l"]) for found in loop.mims.values() for device in found}
    if len(sizes) != 1:
        raise ComparisonError(f"the loop's MiMs come in {len(sizes)} sizes, and the deck measures one")
    (width, length), = sizes
    lines = []
    for k, (name, path) in enumerate(loop.chains.items(), start=1):
        first, _ = CHAINS[name]
        nodes = [f"high_{k}"] + [f"middle_{k}_{j}" for j in range(1, len(path))] + [f"low_{k}"]
        lines += [f"* {name}: {len(path)} segment{'s' if len(path) > 1 else ''} as extracted",
                  f"VHIGH_{k} high_{k} 0 dc {{common+across/2}} ac 1",
                  f"VLOW_{k} low_{k} 0 dc {{common-across/2}} ac 1"]
        net = first
        for j, device in enumerate(path):
            # Each segment keeps its own orientation, which sets the net that the kit's substrate term reads.
            rename = {net: nodes[j]}
            net = device.nets[1] if device.nets[0] == net else device.nets[0]
            rename[net] = nodes[j + 1]
            ends = [rename[end] for end in device.nets[:2]]
            lines.append(" ".join([device.name, *ends, "0", device.model, *device.text]))
    lines += [f".csparam resistors={len(loop.chains)}", f".param mim_w={width:g} mim_l={length:g}"]
    return "\n".join(lines) + "\n", passives.Mim(width, length)


def measure(corner, loop, folder, timeout=TIMEOUT):
    """{part: value} in Ohm and F of the loop at one corner, by the passives deck's operating point and AC run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, mim = include(loop)
    (folder / "devices.spice").write_text(text)
    title, body = passives.DECK.read_text().split("\n", 1)
    log = ngspice.simulate(f"{title}\n{corner.header()}{body}", folder, timeout)
    return readout(passives.parse(log, list(loop.chains), mim), loop)


def readout(found, loop):
    """The loop's parts from the deck's figures. The kit's MiM is a plain capacitor of its area, so a node's
    capacitance is its count of units times the unit, plus its wiring."""
    parts = {}
    for name in CHAINS:
        parts[name] = found["resistors"][name]["resistance_ohm"]
        parts[f"{name}_body"] = found["resistors"][name]["body_ff"] * 1e-15
    parts["mim_unit"] = found["mim_ff"] * 1e-15
    for net, name in zip(CAPACITORS, ("c1", "c2", "decoupling")):
        parts[name] = len(loop.mims[net]) * parts["mim_unit"] + loop.wiring[net]
    return parts


def loop_at(parts, loop, vdd, trip_mv):
    """The numpy loop of the measured parts. The model takes one divider value for both sides, so it gets their
    mean, and its R2 is one segment."""
    return Loop(rin=parts["rin"], rfb=parts["rfb"], c1=parts["c1"], r2=parts["r2"], c2=parts["c2"], vdd=vdd,
                clock=study.CLOCK, delay=study.DELAY, offset=trip_mv / 1000,
                rin_body=parts["rin_body"], rfb_body=parts["rfb_body"], r2_body=parts["r2_body"],
                rin_segments=len(loop.chains["rin"]), rfb_segments=len(loop.chains["rfb"]),
                divider=(parts["divider_high"] + parts["divider_low"]) / 2, decoupling=parts["decoupling"])


# DC figures of the numpy loop

def fractions():
    return tuple(sorted(set(dc.GAIN_INPUTS) | set(dc.LINEARITY_INPUTS)))


def batch(loops, levels):
    return [loop for loop in loops for _ in levels], [level * loop.vdd for loop in loops for level in levels]


def bench_densities(loops, levels):
    """Densities as the gain bench reads them: from every node at VDD/2, the first decision dropped, then the CI
    window of the values file."""
    settle, ratio = dc.window("ci")
    # The bench drops the DOUT sample of its first rising edge, 35 ns into the run, which holds no decision yet.
    # Here the first decision, taken at the very start from VDD/2, is dropped in its place, so both windows open
    # on a decision made about one period into the run.
    periods = 1 + settle + 3 * ratio - 2
    every, inputs = batch(loops, levels)
    record = simulate(every, periods, inputs, start="mid")
    found = [dc.density(bits, settle, ratio) for bits in record.bits]
    return np.array(found).reshape(len(loops), len(levels))


def long_densities(loops, levels, periods=LONG_PERIODS, settle=LONG_SETTLE):
    """Plain densities of the decisions after the settling periods, as the sizing study reads them."""
    every, inputs = batch(loops, levels)
    record = simulate(every, periods, inputs, start="mid", averages_from=settle)
    return record.bits[:, settle:].mean(axis=1).reshape(len(loops), len(levels))


def figures(levels, densities, vdd):
    """Gain (signed and magnitude), offset and INL of one loop's densities at the levels (fractions of VDD)."""
    levels = np.asarray(levels, dtype=float)
    densities = np.asarray(densities, dtype=float)
    picked = [int(np.flatnonzero(np.isclose(levels, level))[0]) for level in dc.GAIN_INPUTS]
    chosen = [int(np.flatnonzero(np.isclose(levels, level))[0]) for level in dc.LINEARITY_INPUTS]
    found = dc.gain_figures(levels[picked] * vdd, densities[picked], vdd)
    return {"gain": found["gain"], "gain_error_signed_pct": 100 * (found["gain"] - 1),
            "gain_error_pct": found["gain_error_pct"], "offset_mv": found["offset_mv"],
            "inl_pct": dc.inl_pct(levels[chosen] * vdd, densities[chosen], vdd)}


# one run over the corners

def trips(corner_names, given):
    """{corner: trip point in mV}: given ones first, then the decision sweep's."""
    stray = [name for name in given if name not in corner_names]
    if stray:
        raise ComparisonError(f"a trip point is given for {', '.join(stray)}, which this run leaves out")
    found = {}
    for name in corner_names:
        if name in given:
            found[name] = given[name]
        elif name in TRIP_MV:
            found[name] = TRIP_MV[name]
        else:
            raise ComparisonError(f"the decision sweep has no trip point at {name}; give one with --trip {name}=MV")
    return found


def parse_trip(text):
    name, separator, value = text.partition("=")
    try:
        trip = float(value)
    except ValueError:
        trip = math.nan
    if not separator or not name or not math.isfinite(trip):
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=MV")
    return name, trip


def nominal(path=dc.VALUES):
    table = tomllib.loads(Path(path).read_text()).get("loop", {})
    keys = {"rin": "rin_ohm", "rfb": "rfb_ohm", "r2": "r2_ohm", "divider_high": "divider_ohm",
            "divider_low": "divider_ohm", "c1": "c1_f", "c2": "c2_f", "decoupling": "decoupling_f"}
    missing = [key for key in keys.values() if key not in table]
    if missing:
        raise ComparisonError(f"{path} has no [loop] {', '.join(missing)}")
    return {part: float(table[key]) for part, key in keys.items()}


def compare(netlist, corner_names, folder, given=None, limits=LIMITS, workers=WORKERS, long_periods=LONG_PERIODS,
            long_settle=LONG_SETTLE):
    """{corner: {parts, trip_mv, trip_given, bench, long, bench_densities, long_densities}} of one run."""
    known = {corner.name: corner for corner in ngspice.corners(limits)}
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise ComparisonError(f"{limits} has no corner {', '.join(unknown)}")
    points = trips(corner_names, given or {})
    loop = extracted(netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(measure, known[name], loop, Path(folder) / name) for name in corner_names}
        parts = {name: future.result() for name, future in futures.items()}

    loops = [loop_at(parts[name], loop, known[name].vdd, points[name]) for name in corner_names]
    levels = fractions()
    bench = bench_densities(loops, levels)
    long = long_densities(loops, levels, long_periods, long_settle)
    results = {}
    for index, name in enumerate(corner_names):
        vdd = known[name].vdd
        results[name] = {"parts": parts[name], "trip_mv": points[name], "trip_given": name in (given or {}),
                         "bench": figures(levels, bench[index], vdd), "long": figures(levels, long[index], vdd),
                         "bench_densities": bench[index], "long_densities": long[index]}
    return results


# tables

PART_ROWS = (("rin", "Rin", "kOhm", 1e-3), ("rfb", "Rfb", "kOhm", 1e-3), ("r2", "R2", "MOhm", 1e-6),
             ("divider_high", "divider, VDD side", "MOhm", 1e-6), ("divider_low", "divider, VSS side", "MOhm", 1e-6),
             ("c1", "C1 with wiring", "pF", 1e12), ("c2", "C2 with wiring", "pF", 1e12),
             ("decoupling", "VCM decoupling with wiring", "pF", 1e12), ("rin_body", "body of Rin", "fF", 1e15),
             ("rfb_body", "body of Rfb", "fF", 1e15), ("r2_body", "body of R2", "fF", 1e15),
             ("mim_unit", "MiM unit", "fF", 1e15))
FIGURE_ROWS = (("gain_error_signed_pct", "gain error, signed (%)", "{:+.3f}"),
               ("gain_error_pct", "gain error (%)", "{:.3f}"), ("offset_mv", "offset (mV)", "{:+.2f}"),
               ("inl_pct", "INL (% of VDD)", "{:.4f}"))
RECORDS = (("bench", "CI window"), ("long", "long run"))


def part_table(results, values):
    names = list(results)
    rows = [["Part", "Values file", *names]]
    for key, label, unit, scale in PART_ROWS:
        row = [f"{label} ({unit})", f"{values[key] * scale:.5g}" if key in values else ""]
        for name in names:
            value = results[name]["parts"][key]
            text = f"{value * scale:.5g}"
            if key in values:
                # Adding zero turns a rounded -0.00 into 0.00.
                text += f" ({round(100 * (value / values[key] - 1), 2) + 0.0:+.2f} %)"
            row.append(text)
        rows.append(row)
    ratio = ["Rfb / Rin", f"{values['rfb'] / values['rin']:.5f}"]
    ratio += [f"{results[name]['parts']['rfb'] / results[name]['parts']['rin']:.5f}" for name in names]
    return rows + [ratio]


def figure_table(results, long_periods=LONG_PERIODS, long_settle=LONG_SETTLE):
    settle, ratio = dc.window("ci")
    records = {"bench": f"CI window ({settle} settling, sinc3 of {ratio})",
               "long": f"long run ({long_periods - long_settle} after {long_settle})"}
    rows = [["Corner", "Trip point (mV)", "Record", *(label for _, label, _ in FIGURE_ROWS)]]
    for name, result in results.items():
        for record, _ in RECORDS:
            trip = f"{result['trip_mv']:+.3f}" + (" (given)" if result["trip_given"] else "")
            rows.append([name, trip, records[record],
                         *(form.format(result[record][key]) for key, _, form in FIGURE_ROWS)])
    return rows


def density_table(results):
    rows = [["Corner", "Record", *(f"{100 * level:g} % of VDD" for level in fractions())]]
    for name, result in results.items():
        for record, label in RECORDS:
            rows.append([name, label, *(f"{value:.6f}" for value in result[f"{record}_densities"])])
    return rows


def plain(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def list_table(rows, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST, help="the extracted modulator")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the limits file")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the limits file whose corners to read")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "loop_comparison",
                        help="where each corner's ngspice run goes")
    parser.add_argument("--trip", action="append", type=parse_trip, default=[],
                        help="CORNER=MV, the comparator's trip point where the decision sweep has none")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="ngspice runs at a time")
    parser.add_argument("--long-periods", type=int, default=LONG_PERIODS, help="periods of the long run")
    parser.add_argument("--long-settle", type=int, default=LONG_SETTLE, help="periods dropped from the long run")
    parser.add_argument("--out", type=Path, help="write the tables as reStructuredText here")
    options = parser.parse_args(arguments)

    try:
        values = nominal()
        results = compare(options.netlist, options.corners, options.folder, dict(options.trip), options.limits,
                          options.workers, options.long_periods, options.long_settle)
    except (ComparisonError, ngspice.SimulationError, dc.FigureError, ValueError) as error:
        print(f"loop_comparison: {error}", file=sys.stderr)
        return 1

    parts = part_table(results, values)
    numbers = figure_table(results, options.long_periods, options.long_settle)
    print(plain(parts))
    print()
    print(plain(numbers))
    print()
    print(plain(density_table(results)))
    if options.out:
        command = " ".join(["python3 benches/loop_comparison.py", *arguments])
        options.out.write_text(f".. Written by {command} at commit {study.commit()}.\n\n"
                               + list_table(parts, "R and C of the extracted loop as ngspice gives them") + "\n\n"
                               + list_table(numbers, "DC figures of the numpy loop fed those R and C") + "\n\n"
                               + list_table(density_table(results), "Densities of the numpy loop") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
