"""Settings check of a loop bench: the bench's own settings against reltol 1e-4 on the same stimulus."""

import argparse
import concurrent.futures
import dataclasses
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import dc, sinc3, spectrum  # noqa: E402

CORNERS = {corner.name: corner for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml")}
SETTINGS = ("bench", "fine")
FINE = ".option reltol=1e-4"
PHASES_DEG = (0, 90, 180, 270)
VDD = 1.8
BAND_HZ = 20e3
WORD_RATE_HZ = 20e6 / sinc3.RATIO
RECORD_COLUMNS = ("time", "v(clk)", "v(dout)")
TIMEOUT_S = 6 * 3600


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Tolerance:
    limit: float
    relative: bool = False

    def allows(self, bench, fine):
        difference = abs(bench - fine)
        return difference <= (self.limit * abs(fine) if self.relative else self.limit)

    def text(self):
        return f"{100 * self.limit:g} %" if self.relative else f"{self.limit:g}"


# The means of the short form's figures over four start phases; one short record scatters by 10 dB and more.
SINE_TOLERANCES = {"sndr_db": Tolerance(3.0), "thd_dbc": Tolerance(3.0)}
# A tenth of the feedback rows' 0.5 ns and 5 ns, and twice the supply's scatter between run lengths.
SUPPLY_TOLERANCES = {"idd_ua": Tolerance(0.02, relative=True), "feedback_spread_ns": Tolerance(0.05),
                     "feedback_delay_ns": Tolerance(0.5)}
KINDS = ("sine", "supply", "gain", "linearity")


def dc_tolerances(kind, path=dc.VALUES):
    """Two runs whose decisions part are two starts of one loop, so the gain may differ by the CI window's
    resolution, and each filtered level by that resolution's share of the inputs' span in percent of VDD."""
    try:
        resolution = dc.resolution("ci", path)
    except dc.FigureError as error:
        raise CheckError(str(error)) from None
    if kind == "gain":
        return {"gain_error_pct": Tolerance(resolution)}
    span = dc.GAIN_INPUTS[1] - dc.GAIN_INPUTS[0]
    return {"inl_pct": Tolerance(round(resolution * span, 4))}


# decks

def deck(path, netlist, corner, setting, phase_deg=None, record=None):
    """The bench's deck at a corner on a netlist, at its own settings or at reltol 1e-4.

    A record of CLK and DOUT is written after the transient where the deck writes none of its own."""
    if corner not in CORNERS:
        raise CheckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if setting not in SETTINGS:
        raise CheckError(f"setting {setting!r} is not one of {', '.join(SETTINGS)}")
    lines = Path(path).read_text().split("\n")

    # models and cells
    libraries = [index for index, line in enumerate(lines) if re.match(r"(?i)\.lib\s", line)]
    includes = [index for index, line in enumerate(lines) if re.match(r"(?i)\.include\s", line)]
    if len(libraries) != 1 or len(includes) != 1:
        raise CheckError(f"{path} must load the kit once and include its cells once, not {len(libraries)} "
                         f"and {len(includes)} times")
    lines[libraries[0]] = CORNERS[corner].header().rstrip("\n")
    lines[includes[0]] = f".include {Path(netlist).resolve()}"

    # start phase
    if phase_deg is not None:
        found = [index for index, line in enumerate(lines) if re.match(r"\.param phase_deg\s*=", line)]
        if len(found) != 1:
            raise CheckError(f"{path} must set phase_deg once to take a start phase, not {len(found)} times")
        lines[found[0]] = f".param phase_deg={phase_deg:g}"

    # finer setting
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise CheckError(f"{path} must hold one .control block, not {len(controls)}")
    if setting == "fine":
        lines.insert(controls[0], FINE)

    # record of the decisions
    if record is not None and not any(re.match(rf"wrdata {re.escape(record)}\s", line) for line in lines):
        transients = [index for index, line in enumerate(lines) if re.match(r"tran\s", line)]
        if len(transients) != 1:
            raise CheckError(f"{path} must run one transient, not {len(transients)}")
        lines[transients[0] + 1:transients[0] + 1] = [
            "set wr_singlescale", "set wr_vecnames", f"wrdata {record} v(clk) v(dout)"]

    # cost of the run, printed once
    lines = [line for line in lines if not re.match(r"rusage\b", line.strip())]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    lines.insert(ends[-1], "rusage all")
    return ngspice.rooted("\n".join(lines))


# records

def read_record(path):
    """Time, CLK and DOUT of a record written by wrdata with one time scale and the vector names."""
    try:
        return tuple(ngspice.read_vectors(path, RECORD_COLUMNS[1:]))
    except ngspice.SimulationError as error:
        raise CheckError(str(error)) from None


def decisions(time, clk, dout, vdd=VDD):
    """DOUT at each rising edge of CLK, as 0 and 1: the bit that the decimator takes."""
    try:
        return ngspice.rising_edge_bits(time, clk, dout, vdd)
    except ngspice.SimulationError as error:
        raise CheckError(str(error)) from None


def first_difference(bench, fine):
    """(first differing period or None, count of differing periods) of two decision records of one length."""
    bench, fine = np.asarray(bench), np.asarray(fine)
    if bench.shape != fine.shape:
        raise CheckError(f"the two runs hold {bench.size} and {fine.size} decisions")
    differing = np.flatnonzero(bench != fine)
    return (int(differing[0]) if differing.size else None), int(differing.size)


# figures

def sine_settings():
    with open(ROOT / "poise_sigma" / "sizing" / "values.toml", "rb") as file:
        table = tomllib.load(file)["sndr_bench"]
    return table["warmup_words"], table["words"], table["tone_bin"]


def sine_figures(bits):
    """Short form's SNDR, THD and settling from the bitstream, through the sinc3 model.

    The first bit, taken before any decision has reached DOUT, is dropped."""
    warmup, count, tone_bin = sine_settings()
    expected = 1 + (warmup + count) * sinc3.RATIO
    if len(bits) != expected:
        raise CheckError(f"the record holds {len(bits)} decisions, not {expected}")
    band_bins = int(BAND_HZ / (WORD_RATE_HZ / count))
    try:
        found = spectrum.settled(sinc3.words([int(bit) for bit in bits[1:]]), warmup, tone_bin, band_bins,
                                 length=count)
    except ValueError as error:
        raise CheckError(str(error)) from None
    return {name: found[name] for name in ("sndr_db", "thd_dbc", "tone_dbfs", "settle_words")}


def script(name):
    """benches/NAME.py as a module."""
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def supply_figures(log, folder):
    """The supply bench's figures from its log and from its post script's reading of the window."""
    printed = ngspice.figures(log)
    if len(printed.get("idd_ua", [])) != 1:
        raise CheckError(f"the supply bench's log in {folder} prints idd_ua {len(printed.get('idd_ua', []))} times")
    edges = script("supply_edges")
    try:
        lines = edges.measure(folder)
    except edges.RecordError as error:
        raise CheckError(str(error)) from None
    found = ngspice.figures("\n".join(lines))
    return {"idd_ua": printed["idd_ua"][0], "feedback_spread_ns": found["feedback_spread_ns"][0],
            "feedback_delay_ns": found["feedback_delay_ns"][0], "feedback_edges": found["feedback_edges"][0]}


# comparison

def compare(bench, fine, tolerances):
    """Rows (name, bench, fine, tolerance, agrees) of every figure that has a tolerance; a missing one fails."""
    if not tolerances:
        raise CheckError("no figure to compare")
    rows = []
    for name, tolerance in tolerances.items():
        for setting, figures in (("bench", bench), ("fine", fine)):
            if name not in figures:
                raise CheckError(f"the {setting} setting has no figure {name}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"the {setting} setting's {name} is {value!r}")
        rows.append((name, bench[name], fine[name], tolerance, tolerance.allows(bench[name], fine[name])))
    return rows


def means(runs, names):
    """Mean of each figure over the runs of one setting."""
    if not runs:
        raise CheckError("no run to average")
    return {name: float(np.mean([run[name] for run in runs])) for name in names}


# runs

@dataclasses.dataclass(frozen=True)
class Run:
    setting: str
    phase_deg: float | None
    folder: Path


def statements(text):
    return [line.strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def finished(text, folder):
    """The log of an earlier run of the same deck in the folder, comments aside, or None."""
    folder = Path(folder)
    if not (folder / "bench.sp").is_file() or not (folder / "bench.out").is_file():
        return None
    if statements((folder / "bench.sp").read_text()) != statements(text):
        return None
    log = (folder / "bench.out").read_text()
    found = ngspice.FAILURE.search(log)
    if found:
        raise CheckError(f"the earlier run in {folder} failed: {found.group(0)}")
    ngspice.usage(log)
    return log


def dc_figures(kind, folder):
    """Decisions of every record, one after another, and the figures that the post script prints."""
    post = script("dc_post")
    bits = []
    for index in range(1, len(post.INPUTS[kind]) + 1):
        try:
            time, clk, dout, _, vdd = ngspice.read_vectors(post.record_path(folder, index), post.COLUMNS)
        except ngspice.SimulationError as error:
            raise CheckError(str(error)) from None
        bits.append(decisions(time, clk, dout, float(np.mean(vdd))))
    try:
        found = ngspice.figures("\n".join(post.measure(kind, folder)))
    except post.PostError as error:
        raise CheckError(str(error)) from None
    return np.concatenate(bits), {name: values[0] for name, values in found.items()}


def simulate(kind, netlist, corner, run, reuse=False):
    """One run of a loop deck: (decisions, figures, log). With reuse, a finished run is read again."""
    if kind == "sine":
        text = deck(ROOT / "benches" / "sine.sp", netlist, corner, run.setting, run.phase_deg)
        record = "sine_record.txt"
    elif kind == "supply":
        text = deck(ROOT / "benches" / "supply.sp", netlist, corner, run.setting, record="decision_record.txt")
        record = "decision_record.txt"
    elif kind in ("gain", "linearity"):
        text = deck(ROOT / "benches" / f"{kind}.sp", netlist, corner, run.setting)
    else:
        raise CheckError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    log = finished(text, run.folder) if reuse else None
    if log is None:
        log = ngspice.simulate(text, run.folder, timeout=TIMEOUT_S)
    if kind in ("gain", "linearity"):
        bits, found = dc_figures(kind, run.folder)
        return bits, found, log
    bits = decisions(*read_record(run.folder / record))
    if kind == "sine":
        return bits, sine_figures(bits), log
    return bits, supply_figures(log, run.folder), log


def check(kind, netlist, corner, folder, phases=PHASES_DEG, jobs=1, reuse=False):
    """Lines of the report and whether the settings agree."""
    folder = Path(folder)
    runs = []
    for phase in (phases if kind == "sine" else [None]):
        for setting in ("fine", "bench"):
            name = setting if phase is None else f"{setting}_phase{phase:g}"
            runs.append(Run(setting, phase, folder / name))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(simulate, kind, netlist, corner, run, reuse) for run in runs}
        results = {run: future.result() for run, future in futures.items()}

    lines = [f"settings check of the {kind} bench at {corner} on {netlist}"]
    figures = {setting: [] for setting in SETTINGS}
    for phase in (phases if kind == "sine" else [None]):
        pair = {run.setting: results[run] for run in runs if run.phase_deg == phase}
        first, count = first_difference(pair["bench"][0], pair["fine"][0])
        where = "none" if first is None else str(first)
        label = "" if phase is None else f" phase {phase:g} deg:"
        lines.append(f"{label} first differing period {where}, {count} of {len(pair['bench'][0])} decisions differ")
        for setting in SETTINGS:
            found = pair[setting][1]
            figures[setting].append(found)
            # ngspice's analysis time is that of the last transient only, so a deck of several reads low there.
            elapsed, analysis = ngspice.usage(pair[setting][2])
            lines.append(f"   {setting:5s} " + " ".join(f"{name} = {value:.4g}" for name, value in found.items())
                         + f" elapsed_s = {elapsed:.1f} analysis_s = {analysis:.1f}")

    tolerances = {"sine": SINE_TOLERANCES, "supply": SUPPLY_TOLERANCES}.get(kind) or dc_tolerances(kind)
    rows = compare(means(figures["bench"], tolerances), means(figures["fine"], tolerances), tolerances)
    for name, bench, fine, tolerance, agrees in rows:
        lines.append(f"{name}: bench {bench:.4g}, reltol 1e-4 {fine:.4g}, difference {bench - fine:+.4g}, "
                     f"tolerance {tolerance.text()}, {'agrees' if agrees else 'DISAGREES'}")
    agree = all(row[-1] for row in rows)
    lines.append("SETTINGS AGREE" if agree else "SETTINGS DISAGREE: the finer setting must become the bench's")
    return lines, agree


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("netlist", help="extracted modulator or its schematic")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder", help="run folder of its own")
    parser.add_argument("--phases", type=float, nargs="+", default=list(PHASES_DEG))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="read finished runs of the same decks again")
    options = parser.parse_args(arguments)
    try:
        lines, agree = check(options.kind, options.netlist, options.corner, options.folder, options.phases,
                             options.jobs, options.reuse)
    except (CheckError, ngspice.SimulationError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
