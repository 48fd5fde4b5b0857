"""Running a bench deck in ngspice by hand, for tests and studies outside sign-off."""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([-+0-9.eE]+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *([-+0-9.eE]+)\s*$", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!|no such vector", re.M)
PROJECT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class SimulationError(RuntimeError):
    pass


def kit_models(process):
    if process not in PROCESSES:
        raise ValueError(f"process must be one of {', '.join(PROCESSES)}, not {process!r}")
    return f".lib {kit_root() / LIBRARY} {process}"


def prepare(deck, cells, process="tt", temperature=27, extra="", models=True):
    """The deck with the cells' netlist in place of its own include and the kit's models for the process.

    The passive corners are not swapped here: the comparator has no resistor or capacitor of the kit. Without
    models, a deck and cells that hold no device of the kit skip the 4 s or so of reading its library."""
    text = Path(deck).read_text()
    lines = text.split("\n")
    includes = [line for line in lines if re.match(r"(?i)\.include\s", line)]
    if len(includes) != 1:
        raise SimulationError(f"{deck} must include its cells exactly once, not {len(includes)} times")
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.lib\s", line):
            continue
        if line in includes:
            body.append(f".include {Path(cells).resolve()}")
            continue
        body.append(line)
    header = [lines[0]] + ([kit_models(process)] if models else []) + [f".temp {temperature}", extra]
    return rooted("\n".join(header + body))


def rooted(text):
    """The deck with $ROOT, signoff's name for the project's folder (a d_cosim library's path), written out."""
    return text.replace("$ROOT", str(PROJECT))


def run(deck, cells, folder, process="tt", temperature=27, extra="", timeout=600):
    """Run the deck at one corner in its own folder: {figure: [values in printed order]}. Any error raises."""
    return figures(simulate(prepare(deck, cells, process, temperature, extra), folder, timeout))


def simulate(text, folder, timeout=600):
    """Run a whole deck in ngspice, one thread, in its own folder, and return the log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "bench.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=environment)
    log = done.stdout + done.stderr
    (folder / "bench.out").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed in {folder}: " + (found.group(0) if found else f"exit code {done.returncode}"))
    return log


def read_vectors(path, names):
    """Columns of a file written by wrdata with one time scale and the vector names: time, then names.

    Steps shorter than the printed resolution at a clock edge repeat a time, but none may go back."""
    path = Path(path)
    columns = ["time", *names]
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    with open(path) as file:
        header = file.readline().split()
        if header != columns:
            raise SimulationError(f"{path} names the columns {' '.join(header) or 'nothing'}, not {' '.join(columns)}")
        text = file.read()
    if text and not text.endswith("\n"):
        raise SimulationError(f"{path} ends in the middle of a line, so it was cut short")
    try:
        values = np.array(text.split(), dtype=float)
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    if values.size % len(columns):
        raise SimulationError(f"{path} holds {values.size} values, not whole rows of {len(columns)}")
    table = values.reshape(-1, len(columns))
    if len(table) < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SimulationError(f"{path} has a time that goes back from the one before it")
    return table.T


# A DOUT sample this close to mid-rail is taken mid-edge, and no bit can be read from it.
DOUT_MARGIN_FRACTION = 0.25


def rising_edges(time, clk, vdd):
    """Times of the rising edges of CLK through VDD/2, interpolated between the samples."""
    time, clk = (np.asarray(column, dtype=float) for column in (time, clk))
    above = clk >= vdd / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    before, after = clk[rising] - vdd / 2, clk[rising + 1] - vdd / 2
    return time[rising] + before / (before - after) * (time[rising + 1] - time[rising])


def rising_edge_bits(time, clk, dout, vdd, after=None):
    """DOUT at each rising edge of CLK, or at each one after a time, as 0 and 1: the bit that the decimator takes."""
    edges = rising_edges(time, clk, vdd)
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        where = "" if after is None else f" after {after * 1e9:.3f} ns"
        raise SimulationError(f"the record holds no rising edge of CLK{where}")
    levels = np.interp(edges, np.asarray(time, dtype=float), np.asarray(dout, dtype=float))
    unclear = np.flatnonzero(np.abs(levels - vdd / 2) < DOUT_MARGIN_FRACTION * vdd)
    if unclear.size:
        raise SimulationError(f"DOUT is {levels[unclear[0]]:.3f} V at the rising edge of CLK at "
                              f"{edges[unclear[0]] * 1e9:.3f} ns, too near mid-rail to read a bit")
    return (levels > vdd / 2).astype(int)


def figures(text):
    """{name: [values]} of the lines 'name = number'. A nan or inf is kept, so that no caller takes it for absent."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1).lower(), []).append(value)
    return found


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    res: str | None = None
    cap: str | None = None

    def header(self):
        return corner_header(self.process, self.temperature, self.res, self.cap)


def check_corner(process, res, cap):
    if process not in PROCESSES:
        raise ValueError(f"process must be one of {', '.join(PROCESSES)}, not {process!r}")
    for part, setting in (("res", res), ("cap", cap)):
        if setting is not None and setting not in PASSIVES:
            raise ValueError(f"{part} must be one of {', '.join(PASSIVES)} or left out, not {setting!r}")
    if (res is None) != (cap is None):
        raise ValueError("the kit moves res and cap together, so give both or neither")


def corner_header(process, temperature, res=None, cap=None):
    """The kit's model cards for one corner, as signoff loads them, and the temperature.

    The kit's own ss and ff sections load nominal passives, so a res and cap setting is swapped in here."""
    check_corner(process, res, cap)
    lines = list(library_section(kit_root() / LIBRARY, process))
    if res is not None:
        swapped = {"res_nom": f"res_{res}", "cap_nom": f"cap_{cap}",
                   "res_typical__cap_typical": f"res_{res}__cap_{cap}"}
        for old, new in swapped.items():
            if not any(old in line for line in lines):
                raise SimulationError(f"section {process} of the kit's library names no {old} to replace")
            lines = [line.replace(old, new) for line in lines]
    return "\n".join(lines + [".option seed=1", f".temp {temperature:g}"]) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A")
    return Path(root)


def library_section(path, name):
    """The dot lines of a section of the kit's library, with whole paths and the sections it calls written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", Path(path).read_text(), re.S | re.M)
    if found is None:
        raise SimulationError(f"{path} has no section {name}")
    for line in found.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def corners(path):
    """The [[corner]] tables of a limits file, in order."""
    with open(path, "rb") as file:
        entries = tomllib.load(file).get("corner")
    if not entries:
        raise ValueError(f"{path} has no [[corner]] table")
    found = []
    for entry in entries:
        unknown = set(entry) - {"name", "process", "vdd", "temp", "res", "cap"}
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if unknown or missing:
            raise ValueError(f"corner {entry.get('name', '?')} in {path}: "
                             f"unknown {sorted(unknown)}, missing {sorted(missing)}")
        check_corner(entry["process"], entry.get("res"), entry.get("cap"))
        found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res"), entry.get("cap")))
    return found


def usage(log):
    """ngspice's own elapsed and analysis seconds from the lines that rusage prints."""
    elapsed, analysis = ELAPSED.findall(log), ANALYSIS.findall(log)
    if len(elapsed) != 1 or len(analysis) != 1:
        raise SimulationError(f"the log holds {len(elapsed)} elapsed and {len(analysis)} analysis times, not one each")
    return float(elapsed[0]), float(analysis[0])
