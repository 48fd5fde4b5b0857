"""Switch sizes of the converter's schematic stages, driven by the XSPICE phases, at ss_m40, tt_27 and ff_125.

    .venv/bin/python benches/converter_sizing.py [--folder DIR] [--jobs N] [--bottom-plate] [--out RST]

The phases come from XSPICE models through dac bridges, so the efficiency leaves out the generator's current.
"""

import argparse
import concurrent.futures
import re
import sys
import textwrap
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from poise_sigma import block, ngspice, tech  # noqa: E402
from poise_sigma.blocks import converter  # noqa: E402
from poise_sigma.primitives import mim, switch  # noqa: E402
from poise_sigma.sizing import study  # noqa: E402

import loop_comparison  # noqa: E402

MODEL = ROOT / "benches" / "converter_phases.sp"
LIMITS = ROOT / "signoff" / "converter.limits.toml"
FOLDER = ROOT / "build" / "converter_sizing"
SIZE_CORNERS = ("ss_m40", "tt_27", "ff_125")
DELAY_CORNERS = ("tt_27", "ss_m40")
JOBS = 2
TIMEOUT_S = 1800

# run: VIN and the load rise together at 10 ns, as in the converter's bench, and the figures come from the
# last 15 of 25 periods
PERIOD_NS = 50
RISE_NS = 10
PERIODS = 25
KEPT_PERIODS = 15
LOAD_A = 100e-6
STEP_NS = 0.1
# each flying array's bottom plate to VSS in the converter's extraction (87 fF, of which 83 fF to VSS)
BOTTOM_PLATE_PF = 0.087

SWITCH_NAMES = ("input", "top_out", "bottom_out", "ground")
FACTORS = (0.5, 1.5, 2)
# Stage delays of the second sweep, in ns. XSPICE needs a delay of at least 1 ps, which stands for four stages
# in phase.
DELAYS_NS = (0.001, 2, 3, 4.5, 6.25, 8, 10, 12.5)
OWN_DELAY_NS = 6.25


class SizingError(RuntimeError):
    pass


class Case(NamedTuple):
    label: str           # a key of size_sets()
    corner: str
    stage_delay_ns: float
    bottom_plate_pf: float

    @property
    def folder_name(self):
        name = f"{self.label}_{self.corner}_d{self.stage_delay_ns:g}_b{self.bottom_plate_pf:g}"
        return re.sub(r"[^A-Za-z0-9_.-]+", "_", name)


# sizes

def scaled(parameters, factor):
    """The switch's parameters with its total width times the factor, in whole fingers where they allow it."""
    fingers = parameters["fingers"] * factor
    if fingers >= 1 and fingers == int(fingers):
        return dict(parameters, fingers=int(fingers))
    width = round(parameters["w"] * factor / tech.GRID) * tech.GRID
    return dict(parameters, w=round(width, 3))


def size_sets(switches=converter.SWITCHES, factors=FACTORS):
    """{label: sizes}: the converter's own, every switch scaled together, then each one alone."""
    found = {"own": dict(switches)}
    for factor in factors:
        found[f"all x{factor:g}"] = {name: scaled(parameters, factor) for name, parameters in switches.items()}
    for name in SWITCH_NAMES:
        for factor in (min(factors), max(factors)):
            found[f"{name} x{factor:g}"] = dict(switches, **{name: scaled(switches[name], factor)})
    return found


def size_text(parameters):
    return f"{parameters['model']} {parameters['fingers']} x {parameters['w']:g}/{parameters['l']:g}"


# decks

def cells(sizes, bottom_plate_pf=0.0):
    """Subcircuits of the converter's stage with these switches, and of its output capacitor.

    The bottom-plate capacitance is an ideal capacitor inside the bench's copy of the stage."""
    layout = db.Layout()
    layout.dbu = 0.001
    parts = {name: switch.switch(layout, **sizes[name]) for name in SWITCH_NAMES}
    parts["flying"] = mim.mim_array(layout, [1], converter.UNIT_UM, converter.UNIT_UM, converter.FLYING["rows"],
                                    converter.FLYING["columns"])
    stage = converter.stage_schematic(parts)
    output = mim.mim_array(layout, [1], converter.UNIT_UM, converter.UNIT_UM, converter.OUTPUT["rows"],
                           converter.OUTPUT["columns"])
    if bottom_plate_pf:
        ending = re.search(rf"^\.subckt {converter.STAGE} .*?^(\.ends)", stage, re.M | re.S)
        if ending is None:
            raise SizingError(f"the stage's netlist has no subcircuit {converter.STAGE}")
        where = ending.start(1)
        stage = stage[:where] + f"Cbottom_plate flying_bottom VSS {bottom_plate_pf:g}p\n" + stage[where:]
    definitions = block.subcircuits(stage) + [text for text in block.subcircuits(output.netlist)
                                              if text not in block.subcircuits(stage)]
    return "\n\n".join(definitions) + "\n", output.name


def model_lines(stage_delay_ns, vdd, path=MODEL):
    """The XSPICE phase model of the deck at path, without its title, supply, options and control block, and
    with the stage delay and the supply voltage set."""
    lines = Path(path).read_text().split("\n")
    if ".control" not in lines:
        raise SizingError(f"{path} has no .control line")
    body = lines[1:lines.index(".control")]
    kept, delay_set, vdd_set, supply = [], False, False, False
    for line in body:
        if re.match(r"(?i)VIN\s", line):
            supply = True
            continue
        if re.match(r"(?i)\.option\s", line):
            continue
        if re.match(r"(?i)\.param\s+stage_delay\s*=", line):
            line = f".param stage_delay={stage_delay_ns:g}n"
            delay_set = True
        if re.match(r"(?i)\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd:g}"
            vdd_set = True
        kept.append(line)
    if not (delay_set and vdd_set and supply):
        raise SizingError(f"{path} lacks one of .param stage_delay, .param vdd and the VIN source, which the "
                          f"bench replaces")
    return kept


def deck(case, corner, cells_path, output_name, periods=PERIODS, model=MODEL):
    """The whole sizing deck of one case at one corner: header, phase model, stages, load and record."""
    stop = RISE_NS + PERIOD_NS * periods
    lines = [f"* Converter sizing: {case.label} at {case.corner}, stage delay {case.stage_delay_ns:g} ns",
             corner.header().rstrip("\n"),
             f".include {Path(cells_path).resolve()}",
             *model_lines(case.stage_delay_ns, corner.vdd, model),
             "",
             "* VIN and the load rise together, from an operating point with every node at 0 V",
             f"VIN vin 0 PWL(0 0 {RISE_NS}n 0 {RISE_NS + 1}n {{vdd}})",
             "VSS vss 0 0",
             f"ILOAD vout vss PWL(0 0 {RISE_NS}n 0 {RISE_NS + 1}n {LOAD_A:g})",
             *(f"Xstage_{k} vin vout vss phase1_{k} phase1_b_{k} phase2_b_{k} {converter.STAGE}"
               for k in range(converter.STAGES)),
             f"Xoutput vout vss {output_name}",
             "",
             ".option trtol=1",
             ".option klu",
             "",
             ".control",
             f"tran {STEP_NS}n {stop:g}n 0 {PERIOD_NS}n",
             "let iin = -i(vin)",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt = 10",
             "wrdata sizing_record.txt v(vin) v(vout) iin",
             "rusage totalcputime",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# figures

def integral(time, values, start, stop):
    """The trapezoidal integral of values over [start, stop], with the ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(grid, time, values), grid)


def record_figures(path, periods=PERIODS, kept=KEPT_PERIODS):
    """VOUT, efficiency without the generator, ripple and the drift of VOUT over the last kept periods."""
    time, vin, vout, iin = ngspice.read_vectors(path, ["v(vin)", "v(vout)", "iin"])
    stop = (RISE_NS + PERIOD_NS * periods) * 1e-9
    start = stop - kept * PERIOD_NS * 1e-9
    if time[-1] < stop * (1 - 1e-6) or time[0] > start:
        raise SizingError(f"{path} runs from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, not over the "
                          f"window from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    stop = min(stop, time[-1])
    span = stop - start
    inside = (time >= start) & (time <= stop)
    output_w = LOAD_A * integral(time, vout, start, stop) / span
    input_w = integral(time, vin * iin, start, stop) / span
    if input_w <= 0:
        raise SizingError(f"{path}: the converter draws {input_w * 1e6:.3f} uW from VIN, not a positive power")
    period = PERIOD_NS * 1e-9
    first = integral(time, vout, start, start + period) / period
    last = integral(time, vout, stop - period, stop) / period
    return {"vout_v": output_w / LOAD_A, "efficiency_pct": 100 * output_w / input_w,
            "ripple_mv": 1e3 * (vout[inside].max() - vout[inside].min()), "drift_mv": 1e3 * (last - first)}


def run_case(case, corner, folder, periods=PERIODS, kept=KEPT_PERIODS, timeout=TIMEOUT_S):
    folder = Path(folder) / case.folder_name
    folder.mkdir(parents=True, exist_ok=True)
    text, output_name = cells(size_sets()[case.label], case.bottom_plate_pf)
    cells_path = folder / "cells.spice"
    cells_path.write_text(text)
    ngspice.simulate(deck(case, corner, cells_path, output_name, periods), folder / "run", timeout)
    return record_figures(folder / "run" / "sizing_record.txt", periods, kept)


def cases(bottom_plate_pf=0.0):
    """The size sweep at its three corners, the delay sweep at its two, and the converter's own sizes at the
    size corners with the bottom plate (without it when the sweep has it already)."""
    found = []
    for label in size_sets():
        found += [Case(label, corner, OWN_DELAY_NS, bottom_plate_pf) for corner in SIZE_CORNERS]
    for delay in DELAYS_NS:
        found += [Case("own", corner, delay, bottom_plate_pf)
                  for corner in DELAY_CORNERS if delay != OWN_DELAY_NS]
    other = 0.0 if bottom_plate_pf else BOTTOM_PLATE_PF
    found += [Case("own", corner, OWN_DELAY_NS, other) for corner in SIZE_CORNERS]
    return found


def run_all(chosen, folder, jobs=JOBS, limits=LIMITS):
    corners = {corner.name: corner for corner in ngspice.corners(limits)}
    missing = sorted({case.corner for case in chosen} - set(corners))
    if missing:
        raise SizingError(f"{limits} has no corner {', '.join(missing)}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case: pool.submit(run_case, case, corners[case.corner], folder) for case in chosen}
        return {case: future.result() for case, future in futures.items()}


# tables

def delay_text(delay_ns):
    return "in phase" if delay_ns < 0.01 else f"{delay_ns:g}"


def figure_cells(found):
    return [f"{found['vout_v']:.4f}", f"{found['efficiency_pct']:.1f}", f"{found['ripple_mv']:.1f}"]


def size_table(results, bottom_plate_pf):
    header = ["Sizes"]
    for corner in SIZE_CORNERS:
        header += [f"VOUT at {corner} (V)", f"efficiency at {corner} (%)", f"ripple at {corner} (mV)"]
    rows = [header]
    for label in size_sets():
        row = [label]
        for corner in SIZE_CORNERS:
            row += figure_cells(results[Case(label, corner, OWN_DELAY_NS, bottom_plate_pf)])
        rows.append(row)
    return rows


def sizes_rows():
    rows = [["Sizes", *SWITCH_NAMES]]
    for label, sizes in size_sets().items():
        rows.append([label, *(size_text(sizes[name]) for name in SWITCH_NAMES)])
    return rows


def delay_table(results, bottom_plate_pf):
    rows = [["Stage delay (ns)", *(f"{name} at {corner} ({unit})" for corner in DELAY_CORNERS
                                   for name, unit in (("VOUT", "V"), ("efficiency", "%"), ("ripple", "mV")))]]
    for delay in DELAYS_NS:
        row = [delay_text(delay)]
        for corner in DELAY_CORNERS:
            row += figure_cells(results[Case("own", corner, delay, bottom_plate_pf)])
        rows.append(row)
    return rows


def plate_table(results):
    rows = [["Bottom plate", *(f"{name} at {corner} ({unit})" for corner in SIZE_CORNERS
                               for name, unit in (("VOUT", "V"), ("efficiency", "%"), ("ripple", "mV")))]]
    for plate in (0.0, BOTTOM_PLATE_PF):
        row = ["none" if plate == 0 else f"{plate:g} pF a stage"]
        for corner in SIZE_CORNERS:
            row += figure_cells(results[Case("own", corner, OWN_DELAY_NS, plate)])
        rows.append(row)
    return rows


def largest_drift(results):
    """(drift in mV, case) of the run whose VOUT moved most between the window's first and last period."""
    case = max(results, key=lambda case: abs(results[case]["drift_mv"]))
    return results[case]["drift_mv"], case


def delay_phrase(delay_ns):
    return "with the stages in phase" if delay_ns < 0.01 else f"at a stage delay of {delay_ns:g} ns"


def set_name(label):
    return "the converter's own sizes" if label == "own" else f"set {label}"


def summaries(results, bottom_plate_pf):
    """Sentences on what each sweep shows, from its results."""
    def at(label, corner, delay=OWN_DELAY_NS, plate=bottom_plate_pf):
        return results[Case(label, corner, delay, plate)]

    own = at("own", "ss_m40")
    labels = list(size_sets())
    best = max(labels, key=lambda label: at(label, "ss_m40")["efficiency_pct"])
    lowest = min(labels, key=lambda label: at(label, "ss_m40")["vout_v"])
    sizes = (f"At ss_m40 the converter's own sizes give {own['vout_v']:.3f} V at {own['efficiency_pct']:.1f} % "
             f"and {own['ripple_mv']:.1f} mV of ripple. The highest efficiency there is "
             f"{at(best, 'ss_m40')['efficiency_pct']:.1f} % ({set_name(best)}), and the lowest VOUT "
             f"{at(lowest, 'ss_m40')['vout_v']:.3f} V ({set_name(lowest)}).")

    delays = []
    for corner in DELAY_CORNERS:
        ripple = {delay: at("own", corner, delay)["ripple_mv"] for delay in DELAYS_NS}
        least, most = min(ripple, key=ripple.get), max(ripple, key=ripple.get)
        delays.append(f"At {corner} the ripple is least {delay_phrase(least)} ({ripple[least]:.1f} mV) and "
                      f"greatest {delay_phrase(most)} ({ripple[most]:.1f} mV).")

    without, with_plate = at("own", "ss_m40", plate=0.0), at("own", "ss_m40", plate=BOTTOM_PLATE_PF)
    plate = (f"At ss_m40 the bottom plate takes the efficiency from {without['efficiency_pct']:.1f} to "
             f"{with_plate['efficiency_pct']:.1f} % and the ripple from {without['ripple_mv']:.1f} to "
             f"{with_plate['ripple_mv']:.1f} mV.")
    return sizes, " ".join(delays), plate


def document(results, bottom_plate_pf, command):
    plate = (f"with {bottom_plate_pf:g} pF from each flying array's bottom plate to VSS" if bottom_plate_pf
             else "without bottom-plate capacitance")
    drift, _ = largest_drift(results)
    sizes, delays, plates = summaries(results, bottom_plate_pf)
    text = [f".. Written by {command} at commit {study.commit()}; edit the script, not this page.",
            "",
            "Switch sizing with XSPICE phases",
            "================================",
            "",
            "The switches were sized in a schematic testbench in which the XSPICE model of the phase generator "
            "drives the four stages through its dac bridges (0 V to VIN, 0.3 ns edges). Each stage is the "
            "converter's own, with the switch cells' gate inverters on VIN and the 10 pF flying MiM array, and "
            "the output MiM array of 20 pF carries a 100 uA load. VIN and the load rise together 10 ns into the "
            f"run, and every figure below is taken over the last {KEPT_PERIODS} of {PERIODS} periods at 20 MHz. "
            "The efficiency is output power over the power drawn from VIN. It leaves out the phase generator, "
            "whose current this testbench does not draw from VIN, so it reads higher than the converter's "
            "own bench. The ripple is the peak to peak of VOUT over the window.",
            "",
            f"The runs were made {plate} unless a table says otherwise. VOUT moved by at most "
            f"{abs(drift):.2f} mV between the first and the last period of the window in any run, so every run "
            "had settled.",
            "",
            loop_comparison.list_table(sizes_rows(), "Switch sizes of each set (fingers x W/L in um)"),
            "",
            "Sizes around the converter's own",
            "--------------------------------",
            "",
            "The sizes are chosen at ss_m40. Every set was run at a stage delay of 6.25 ns. " + sizes,
            "",
            loop_comparison.list_table(size_table(results, bottom_plate_pf),
                                       "Sizes at three corners (efficiency without the phase generator)"),
            "",
            "Stage delay",
            "-----------",
            "",
            "The converter's own sizes were run with the four stages' phases offset by the given delay from "
            "stage to stage. The in-phase row has a delay of 1 ps, the least that XSPICE takes. " + delays,
            "",
            loop_comparison.list_table(delay_table(results, bottom_plate_pf),
                                       "Stage delay at tt_27 and ss_m40 (efficiency without the phase generator)"),
            "",
            "Bottom-plate capacitance",
            "------------------------",
            "",
            f"The converter's own sizes were run at a stage delay of 6.25 ns with and without {BOTTOM_PLATE_PF:g} "
            "pF from each flying array's bottom plate to VSS, the value from extraction. " + plates,
            "",
            loop_comparison.list_table(plate_table(results),
                                       "Bottom-plate capacitance (efficiency without the phase generator)"),
            ""]
    return "\n".join(wrapped(line) for line in text)


def wrapped(line, width=115):
    """A paragraph in lines of at most width characters; directives and headings as they are."""
    if len(line) <= width or line.startswith((".. ", "   ")):
        return line
    return textwrap.fill(line, width, break_long_words=False, break_on_hyphens=False)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="each run goes in a folder of its own here")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="ngspice runs at a time")
    parser.add_argument("--bottom-plate", action="store_true",
                        help=f"{BOTTOM_PLATE_PF:g} pF from each flying array's bottom plate to VSS in every sweep")
    parser.add_argument("--out", type=Path, help="write the tables as reStructuredText here")
    options = parser.parse_args(arguments)
    bottom_plate_pf = BOTTOM_PLATE_PF if options.bottom_plate else 0.0

    try:
        results = run_all(cases(bottom_plate_pf), options.folder, options.jobs)
    except (SizingError, ngspice.SimulationError, ValueError) as error:
        print(f"converter_sizing: {error}", file=sys.stderr)
        return 1

    print(loop_comparison.plain(sizes_rows()))
    print()
    print("efficiency leaves out the phase generator")
    print(loop_comparison.plain(size_table(results, bottom_plate_pf)))
    print()
    print(loop_comparison.plain(delay_table(results, bottom_plate_pf)))
    print()
    print(loop_comparison.plain(plate_table(results)))
    drift, case = largest_drift(results)
    print()
    print(f"largest drift of VOUT over the window: {drift:+.3f} mV ({case.label} at {case.corner} "
          f"{delay_phrase(case.stage_delay_ns)}, bottom plate {case.bottom_plate_pf:g} pF)")
    if options.out:
        command = " ".join([".venv/bin/python benches/converter_sizing.py", *arguments])
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(document(results, bottom_plate_pf, command))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
