"""Running a bench deck in ngspice by hand, for tests and studies outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|failed!|no such vector", re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class SimulationError(RuntimeError):
    pass


def kit_models(process):
    if process not in PROCESSES:
        raise ValueError(f"process must be one of {', '.join(PROCESSES)}, not {process!r}")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A")
    return f".lib {MODELS.replace('$PDK_ROOT', root)} {process}"


def prepare(deck, cells, process="tt", temperature=27, extra=""):
    """The deck with the cells' netlist in place of its own include and the kit's models for the process.

    The passive corners are not swapped here: the comparator has no resistor or capacitor of the kit."""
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
    header = [lines[0], kit_models(process), f".temp {temperature}", extra]
    return "\n".join(header + body)


def run(deck, cells, folder, process="tt", temperature=27, extra="", timeout=600):
    """Run the deck at one corner in its own folder: {figure: [values in printed order]}. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "bench.sp"
    path.write_text(prepare(deck, cells, process, temperature, extra))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=environment)
    log = done.stdout + done.stderr
    (folder / "bench.out").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise SimulationError(f"ngspice failed in {folder}: " + (found.group(0) if found else f"exit code {done.returncode}"))
    return figures(log)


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
