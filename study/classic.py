"""The gain and sndr benches on the extracted modulator under the kit's classic model library.

    python3 study/classic.py gain|sndr CORNER --netlist PATH --folder DIR [--library classic|combined]
                             [--limits PATH] [--generic]

signoff loads the combined library, whose xhigh_po body takes no temperature coefficient in ngspice; the classic
library puts tc1 and tc2 on the body's instance, and ngspice applies them. The classic library's sized xhigh_po
devices, the names that the extraction writes, take no res corner term; --generic writes them as the generic
xhigh_po of their width, which takes the corner's 15 %."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402

CLASSIC = "sky130A/libs.tech/ngspice/sky130.lib.spice"
COMBINED_MARK = "libs.tech/combined"
LIBRARIES = ("classic", "combined")
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CONFIGURATION = ROOT / "signoff" / "modulator.toml"
NOMINAL = "tt_27"
TYPICAL_PASSIVES = "res_typical__cap_typical"
RESISTOR = re.compile(r"^X\S*\s.*?\s(sky130_fd_pr__res_xhigh_po_(\d+)p(\d+))\s+(.*)$", re.M | re.I)
MIM = re.compile(r"^X\S*\s.*?\s(sky130_fd_pr__cap_mim_m3_1)\s+(.*)$", re.M | re.I)
SIZED = re.compile(r"(?<=\s)sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)(?=\s)", re.I)
RUN_TIMEOUT_S = 4 * 3600
PASSIVES_TIMEOUT_S = 300
POST_TIMEOUT_S = 600
MIM_DRIVE_HZ = 1e3


class ClassicError(RuntimeError):
    pass


class Bench(NamedTuple):
    deck: Path
    post: tuple
    records: tuple


BENCHES = {
    "gain": Bench(ROOT / "benches" / "gain.sp", ("benches/dc_post.py", "gain"), ("dc_record_*.txt",)),
    # the short form, without the numpy loop, whose R and C are measured under the combined library
    "sndr": Bench(ROOT / "benches" / "sndr.sp", ("benches/sndr_post.py", "--no-model"),
                  ("sndr_record.txt", "sndr_words.vcd")),
}

# Rows that the sndr post script feeds only with the numpy loop, which the short form here leaves out.
MODEL_FIGURES = {"model_gap_db", "noise_gap_db"}


# corners and headers

def corner(name, path=LIMITS):
    """A [[corner]] of the limits file. Its process is not checked here: the library must hold the section."""
    with open(path, "rb") as file:
        entries = tomllib.load(file).get("corner", [])
    found = [entry for entry in entries if entry.get("name") == name]
    if len(found) != 1:
        raise ClassicError(f"{path} holds corner {name!r} {len(found)} times, not once")
    entry = found[0]
    missing = {"process", "vdd", "temp"} - set(entry)
    if missing:
        raise ClassicError(f"corner {name} in {path} has no {', '.join(sorted(missing))}")
    if ("res" in entry) != ("cap" in entry):
        raise ClassicError(f"corner {name} in {path} gives one of res and cap without the other")
    return ngspice.Corner(name, str(entry["process"]), float(entry["temp"]), float(entry["vdd"]),
                          entry.get("res"), entry.get("cap"))


def classic_header(place, library=None):
    """The classic library's section for the process, its passives swapped for the corner's res and cap, and the
    temperature. The kit's own ss and ff sections load typical passives, as in the combined library."""
    path = Path(library) if library else ngspice.kit_root() / CLASSIC
    if not path.is_file():
        raise ClassicError(f"the classic library {path} is missing")
    try:
        lines = list(ngspice.library_section(path, place.process))
    except ngspice.SimulationError:
        raise ClassicError(f"the classic library {path} has no section {place.process}") from None
    if place.res is not None:
        if not any(TYPICAL_PASSIVES in line for line in lines):
            raise ClassicError(f"section {place.process} of {path} names no {TYPICAL_PASSIVES} to replace")
        lines = [line.replace(TYPICAL_PASSIVES, f"res_{place.res}__cap_{place.cap}") for line in lines]
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise ClassicError(f"the classic library has no file {line.split(None, 1)[1]} for corner {place.name}")
    return "\n".join(lines + [".option seed=1", f".temp {place.temperature:g}"]) + "\n"


def header(place, library):
    if library == "classic":
        return classic_header(place)
    if library == "combined":
        try:
            return ngspice.corner_header(place.process, place.temperature, place.res, place.cap)
        except ValueError as error:
            raise ClassicError(f"the combined library at {place.name}: {error}") from None
    raise ClassicError(f"library {library!r} is not one of {', '.join(LIBRARIES)}")


# decks

def netlist_text(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise ClassicError(f"the netlist {path} is missing")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+modulator\s", text):
        raise ClassicError(f"the netlist {path} holds no subcircuit modulator")
    return text


def only(lines, pattern, source, what):
    found = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(found) != 1:
        raise ClassicError(f"{source} must hold {what} once, not {len(found)} times")
    return found[0]


def deck(bench, place, netlist, library="classic"):
    """The bench's deck on the netlist under the library's header for the corner, at the corner's supply."""
    if bench not in BENCHES:
        raise ClassicError(f"bench {bench!r} is not one of {', '.join(BENCHES)}")
    netlist_text(netlist)
    source = BENCHES[bench].deck
    lines = source.read_text().split("\n")
    models = only(lines, r"(?i)\.lib\s", source, "a .lib line")
    cells = only(lines, r"(?i)\.include\s", source, "an .include line")
    supply = only(lines, r"(?i)\.param\s+vdd\s*=", source, "the supply's .param")
    lines[models] = header(place, library).rstrip("\n")
    lines[cells] = f".include {Path(netlist).resolve()}"
    lines[supply] = f".param vdd={place.vdd:g}"
    text = ngspice.rooted("\n".join(lines))
    if library == "classic" and COMBINED_MARK in text:
        raise ClassicError(f"the {bench} deck still loads the combined library")
    return text


class Part(NamedTuple):
    device: str
    w: float
    l: float


def length(parameters, key, where):
    found = re.search(rf"(?i)(?:^|\s){key}\s*=\s*([-+0-9.eE]+)", parameters)
    if found is None:
        raise ClassicError(f"{where} has no {key}")
    return float(found.group(1))


def parts(netlist):
    """The first instance of each sized xhigh_po device of the netlist, and its first MiM unit."""
    text = netlist_text(netlist)
    resistors = {}
    for match in RESISTOR.finditer(text):
        device = match.group(1)
        if device not in resistors:
            width = float(f"{match.group(2)}.{match.group(3)}")
            resistors[device] = Part(device, width, length(match.group(4), "l", device))
    if not resistors:
        raise ClassicError(f"the netlist {netlist} holds no sized xhigh_po resistor")
    mim = MIM.search(text)
    if mim is None:
        raise ClassicError(f"the netlist {netlist} holds no MiM unit")
    unit = Part(mim.group(1), length(mim.group(2), "w", mim.group(1)), length(mim.group(2), "l", mim.group(1)))
    return list(resistors.values()), unit


def passives_deck(place, library, resistors, unit):
    """Each resistor under its netlist name and as the kit's generic xhigh_po of the same size, at 0.9 V with
    10 mV across and its body at 0 V; the MiM unit by AC."""
    lines = ["* xhigh_po segments of the netlist at 0.9 V with 10 mV across, and its MiM unit at 1 kHz",
             header(place, library).rstrip("\n"), ".param common=0.9 across=0.01"]
    names = []
    for part in resistors:
        generic = ("sky130_fd_pr__res_xhigh_po", f"w={part.w:g} l={part.l:g}")
        for device, size in ((part.device, f"l={part.l:g}"), generic):
            k = len(names) + 1
            names.append(f"{device} {size}")
            lines += [f"VHIGH_{k} high_{k} 0 dc {{common+across/2}}", f"VLOW_{k} low_{k} 0 dc {{common-across/2}}",
                      f"XR{k} high_{k} low_{k} 0 {device} {size}"]
    lines += ["VMIM top 0 dc 0 ac 1", f"XMIM top 0 {unit.device} w={unit.w:g} l={unit.l:g}", ".control", "op"]
    for k in range(1, len(names) + 1):
        lines += [f"let resistance_ohm = (v(high_{k}) - v(low_{k})) / i(vlow_{k})", "print resistance_ohm"]
    lines += [f"ac lin 1 {MIM_DRIVE_HZ:g} {MIM_DRIVE_HZ:g}",
              f"let mim_ff = -imag(i(vmim)) / (2 * pi * {MIM_DRIVE_HZ:g}) * 1e15", "print mim_ff",
              "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def passives(place, library, netlist, folder):
    """({device and size: resistance in ohm}, MiM unit in fF, ngspice's elapsed seconds) at the corner."""
    resistors, unit = parts(netlist)
    text, names = passives_deck(place, library, resistors, unit)
    log = ngspice.simulate(text, folder, PASSIVES_TIMEOUT_S)
    found = ngspice.figures(log)
    resistances = found.get("resistance_ohm", [])
    capacitances = found.get("mim_ff", [])
    values = resistances + capacitances
    if len(resistances) != len(names) or len(capacitances) != 1 or not all(
            math.isfinite(value) and value > 0 for value in values):
        raise ClassicError(f"the passives deck in {folder} printed {len(resistances)} resistances and "
                           f"{len(capacitances)} MiM values, not {len(names)} and 1 positive ones")
    return dict(zip(names, resistances)), capacitances[0], ngspice.usage(log)[0]


def generic(netlist, folder):
    """The netlist with each sized xhigh_po written as the kit's generic xhigh_po of its width, in the folder.

    The classic library's sized xhigh_po devices take rsheet 2000 and no res corner term, where its generic
    device takes the res corner's 15 %, so only the generic one reaches the corner's resistance."""
    text = netlist_text(netlist)
    lines = []
    for line in text.split("\n"):
        if SIZED.search(line) and re.match(r"(?i)X", line):
            if re.search(r"(?i)\sw\s*=", line):
                raise ClassicError(f"a sized xhigh_po of {netlist} gives its own width: {line}")
            line = SIZED.sub(lambda match: f"sky130_fd_pr__res_xhigh_po w={match.group(1)}.{match.group(2)}", line)
        lines.append(line)
    written = "\n".join(lines)
    if SIZED.search(written) or written == text:
        raise ClassicError(f"the sized xhigh_po devices of {netlist} could not all be written as generic ones")
    path = Path(folder) / "netlist_generic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(written)
    return path


# runs

def post(bench, folder):
    """The bench's post script in the run's folder: {figure: value}."""
    command = [sys.executable, *BENCHES[bench].post, "--folder", str(Path(folder).resolve())]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=POST_TIMEOUT_S)
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = done.stderr.strip().split("\n")[-1] if done.stderr.strip() else f"exit code {done.returncode}"
        raise ClassicError(f"{' '.join(BENCHES[bench].post)} failed in {folder}: {said}")
    found = ngspice.figures(done.stdout)
    if not found:
        raise ClassicError(f"{' '.join(BENCHES[bench].post)} printed no figure in {folder}")
    twice = sorted(name for name, values in found.items() if len(values) != 1)
    if twice:
        raise ClassicError(f"{' '.join(BENCHES[bench].post)} printed {', '.join(twice)} more than once")
    return {name: values[0] for name, values in found.items()}


def run(bench, place, netlist, folder, library="classic"):
    """One bench at one corner: ({figure: value}, ngspice's elapsed seconds, wall seconds of run and post)."""
    text = deck(bench, place, netlist, library)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in BENCHES[bench].records:
        for stale in folder.glob(pattern):
            stale.unlink()
    start = time.monotonic()
    log = ngspice.simulate(text, folder, RUN_TIMEOUT_S)
    found = post(bench, folder)
    return found, ngspice.usage(log)[0], time.monotonic() - start


# rows

class Row(NamedTuple):
    name: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    stretch: bool


def rows(bench, corner_name, paths=(LIMITS, CONFIGURATION)):
    """The rows of the limits and the configuration that the bench's figures feed at the corner, samples aside."""
    found = []
    for path in paths:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        for row in table.get("spec", []):
            prefix, _, figure = row.get("figure", "").partition(".")
            if prefix != bench or "samples" in row:
                continue
            if "corners" in row and corner_name not in row["corners"]:
                continue
            if "min" not in row and "max" not in row:
                raise ClassicError(f"row {row.get('name')} of {path} has neither min nor max")
            found.append(Row(row["name"], figure, row.get("min"), row.get("max"), row.get("unit", ""),
                             bool(row.get("stretch", False))))
    if not found:
        raise ClassicError(f"no row takes a figure of the {bench} bench at {corner_name}")
    return found


def as_printed(bench, path=CONFIGURATION):
    with open(path, "rb") as file:
        entries = [entry for entry in tomllib.load(file).get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise ClassicError(f"{path} holds bench {bench} {len(entries)} times, not once")
    return set(entries[0].get("as_printed", []))


def meets(value, row, printed=()):
    """Whether the figure meets the row. As in signoff, a figure that meets a lone max of zero or more only by
    being negative fails, unless the bench prints it as is."""
    if not math.isfinite(value):
        return False
    if row.least is not None and value < row.least:
        return False
    if row.most is not None and value > row.most:
        return False
    if row.least is None and row.most >= 0 and value < 0 and row.figure not in printed:
        return False
    return True


def bound(row):
    parts = []
    if row.least is not None:
        parts.append(f"at least {row.least:g}")
    if row.most is not None:
        parts.append(f"at most {row.most:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def judged(bench, place, found, paths=(LIMITS, CONFIGURATION)):
    """Lines of the rows against the figures. A row's figure that the bench did not print is an error, but for the
    numpy loop's rows, which this short form leaves out."""
    printed = as_printed(bench, paths[-1])
    lines = []
    for row in rows(bench, place.name, paths):
        if row.figure not in found:
            if bench == "sndr" and row.figure in MODEL_FIGURES:
                lines.append(f"row {row.name}: not measured (the numpy loop is left out)")
                continue
            raise ClassicError(f"the {bench} bench printed no {row.figure} for row {row.name}")
        value = found[row.figure]
        verdict = "met" if meets(value, row, printed) else "MISSED"
        kind = " (stretch)" if row.stretch else ""
        lines.append(f"row {row.name}{kind}: {value:g} against {bound(row)}: {verdict}")
    return lines


# tables

def passives_table(place, netlist, folder):
    """Lines of each resistor and the MiM unit at the corner and at tt_27 under both libraries, with the factor
    of each against the combined library at tt_27, the nominal of the sizing."""
    nominal = corner(NOMINAL)
    places = [place] if place.name == NOMINAL else [place, nominal]
    results = {}
    for where in places:
        for library in LIBRARIES:
            results[where.name, library] = passives(where, library, netlist, Path(folder) / f"{library}_{where.name}")
    reference = results[NOMINAL, "combined"]
    lines = [f"passives at {place.name}, each against the combined library at {NOMINAL}"]
    rows_out = [["part", "library", f"{place.name}", f"at {NOMINAL}", "factor", "ngspice s"]]
    for name in reference[0]:
        for library in LIBRARIES:
            value = results[place.name, library][0][name]
            rows_out.append([name, library, f"{value / 1e3:.3f} kOhm",
                             f"{results[NOMINAL, library][0][name] / 1e3:.3f} kOhm",
                             f"{value / reference[0][name]:.4f}", f"{results[place.name, library][2]:.1f}"])
    for library in LIBRARIES:
        value = results[place.name, library][1]
        rows_out.append(["MiM unit", library, f"{value:.2f} fF", f"{results[NOMINAL, library][1]:.2f} fF",
                         f"{value / reference[1]:.4f}", f"{results[place.name, library][2]:.1f}"])
    widths = [max(len(row[column]) for row in rows_out) for column in range(len(rows_out[0]))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows_out]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("corner", help="a corner of the limits file")
    parser.add_argument("--netlist", type=Path, required=True, help="the extracted modulator")
    parser.add_argument("--folder", type=Path, required=True, help="a run folder of its own")
    parser.add_argument("--library", choices=LIBRARIES, default="classic", help="the bench's models")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="where the corner is read")
    parser.add_argument("--generic", action="store_true",
                        help="write the sized xhigh_po devices as the generic one of their width")
    options = parser.parse_args(arguments)
    try:
        place = corner(options.corner, options.limits)
        netlist = options.netlist
        deck(options.bench, place, netlist, options.library)
        if options.generic:
            netlist = generic(netlist, options.folder)
        print("\n".join(passives_table(place, options.netlist, options.folder / "passives")))
        found, elapsed, wall = run(options.bench, place, netlist, options.folder / "run", options.library)
        devices = "generic" if options.generic else "sized, as extracted"
        print(f"\n{options.bench} at {place.name} under the {options.library} library, xhigh_po {devices}, "
              f"{place.vdd:g} V, {place.temperature:g} C: ngspice {elapsed:.1f} s elapsed, {wall:.1f} s with the "
              f"post script")
        print("\n".join(f"{name} = {value:g}" for name, value in found.items()))
        print("\n".join(judged(options.bench, place, found)))
    except (ClassicError, ngspice.SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"classic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
