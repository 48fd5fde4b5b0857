"""The crossing study: each block's shortest benches at the crossings of study/corners.toml, by signoff sim, and
their tables in the blocks' notes.

    python3 study/crossings.py run [--jobs N] [--only BENCH ...]   every bench of the plan, one at a time
    python3 study/crossings.py tables                              the tables from the finished runs"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402

CORNERS = ROOT / "study" / "corners.toml"
RUNS = ROOT / "build" / "crossings"
ALL = ("ss_m40_1v62", "ff_125_1v62", "ff_m40_1v98", "ss_125_passives_low", "ff_m40_passives_high", "sf_27", "fs_27")
# The passive crossings move the loop's time constants; slow and cold at low supply is the comparator's worst.
LOOP = ("ss_m40_1v62", "ss_125_passives_low", "ff_m40_passives_high")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# the commit a run was made at, written into its folder when it ends, since the tables may be written later
RUN_COMMIT = "commit.txt"
BEGIN = ".. crossing study table {block}: written by study/crossings.py tables, not by hand"
END = ".. end of crossing study table {block}"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    block: str
    config: str
    bench: str
    corners: tuple

    @property
    def folder(self):
        return RUNS / f"{Path(self.config).stem}_{self.bench}"

    def command(self, jobs=None):
        words = ["signoff", "sim", self.config, self.bench, "--corner", ",".join(self.corners), "--samples", "0",
                 "--out", str(self.folder.relative_to(ROOT))]
        return words + (["-j", str(jobs)] if jobs else [])


PLAN = (
    Step("comparator", "study/modulator.toml", "comparator", ALL),
    Step("modulator", "study/modulator.toml", "supply", ALL),
    Step("modulator", "study/modulator.toml", "gain", LOOP),
    Step("modulator", "study/modulator.toml", "sndr", LOOP),
    Step("converter", "study/converter.toml", "converter", ALL),
)
NOTES = {"comparator": ROOT / "doc" / "comparator.rst", "modulator": ROOT / "doc" / "modulator.rst",
         "converter": ROOT / "doc" / "converter.rst"}
# A 2:1 stage gives at most VIN/2, so at the crossings VOUT is judged over VIN by the study's own row.
JUDGED_AS = {"vout_v": "vout_per_vin"}


# inputs

def crossings(path=CORNERS):
    """{name: corner} of the study's corner file; a process the kit has no model for fails."""
    try:
        found = ngspice.corners(path)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    return {corner.name: corner for corner in found}


def configuration(path, seen=()):
    """The whole configuration as one table, its includes read first, their lists added up."""
    path = ROOT / path
    if path in seen:
        raise StudyError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    includes = table.pop("include", [])
    merged = {}
    for included in [includes] if isinstance(includes, str) else includes:
        for key, value in configuration(included, seen + (path,)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in table.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    stretch: bool
    unit: str

    def margin(self, value):
        """How far inside its limit the value lies; negative when it misses."""
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins)

    def limit(self):
        parts = [f"at least {self.low:g}"] if self.low is not None else []
        parts += [f"at most {self.high:g}"] if self.high is not None else []
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def rows(config):
    """{name: row} of the configuration's spec table, in its order, without the mismatch rows, which the study's
    runs leave out (--samples 0)."""
    found = {}
    for entry in configuration(config).get("spec", []):
        if entry.get("samples"):
            continue
        if entry.get("min") is None and entry.get("max") is None:
            raise StudyError(f"{config}: row {entry.get('name')} has no limit")
        found[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                   bool(entry.get("stretch", False)), entry.get("unit", ""))
    return found


def values(folder):
    """{row: {corner: [values]}} of a finished run's spec/values.csv, each value that the bench printed under the
    row's figure at that corner. A missing, empty or garbled file fails."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path} is missing, so the run did not finish")
    lines = path.read_text().splitlines()
    if not lines:
        raise StudyError(f"{path} is empty")
    reader = csv.reader(lines)
    if next(reader) != VALUES_HEADER:
        raise StudyError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise StudyError(f"{path} line {number} holds {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path} line {number}: {text!r} is not finite")
        found.setdefault(row, {}).setdefault(where, []).append(value)
    return found


# judgement

def least_inside(row, values):
    """The value that lies least inside the row's limit; the first of equal ones."""
    if not values:
        raise StudyError(f"no value of {row.name}")
    return min(values, key=row.margin)


def worst(row, found):
    """(corner, value) of {corner: [values]} that lies least inside the row's limit; the first of equal ones."""
    if not found:
        raise StudyError(f"no value of {row.name}")
    corner = min(found, key=lambda name: row.margin(least_inside(row, found[name])))
    return corner, least_inside(row, found[corner])


def verdict(row, found, expected):
    """met, missed, or missed with the crossings that gave no figure, which count against the row."""
    absent = [corner for corner in expected if corner not in found]
    missed = any(row.margin(value) < 0 for values in found.values() for value in values) or bool(absent)
    word = "missed" if missed else "met"
    if row.stretch:
        word = f"stretch row, {word}"
    if absent:
        word += f"; no figure at {', '.join(absent)}"
    return word


# tables

def table(block, steps, results, commits):
    """The rst text of one block's table between its marker comments; commits is {step: its run's commit}."""
    lines = [BEGIN.format(block=block), "", ".. list-table::", "   :header-rows: 1", ""]
    names = [name for name in ALL if any(name in step.corners for step in steps)]
    lines += ["   * - Row", "     - Limit"] + [f"     - {name}" for name in names] + ["     - Worst", "     - Verdict"]
    for step in steps:
        for row, found in results[step]:
            judged = JUDGED_AS.get(row.name)
            cells = [f"{least_inside(row, found[name]):.4g}" if name in found else "" for name in names]
            if judged:
                closing = ["", f"judged as {judged} at the crossings"]
            else:
                corner, value = worst(row, found) if found else ("", math.nan)
                closing = [f"{value:.4g} ({corner})" if found else "", verdict(row, found, step.corners)]
            lines += [f"   * - {row.name}", f"     - {row.limit()}"] + [f"     - {cell}".rstrip() for cell in cells + closing]
    lines += ["", "Runs, each from the project's root:", ""]
    lines += [f"- ``{' '.join(step.command())}`` at commit {commits[step]}" for step in steps]
    lines += ["", END.format(block=block)]
    return "\n".join(lines)


def results_of(step):
    """[(row, {corner: value})] of a step's run: every row of its bench, in the configuration's order."""
    found = values(step.folder)
    bench_rows = [row for row in rows(step.config).values() if row.figure.split(".")[0] == step.bench]
    if not bench_rows:
        raise StudyError(f"{step.config} has no row on bench {step.bench}")
    return [(row, found.get(row.name, {})) for row in bench_rows]


def run_commit(folder):
    """The commit a finished run was made at, from its folder. A run that names none fails."""
    path = Path(folder) / RUN_COMMIT
    if not path.is_file():
        raise StudyError(f"{path} is missing, so the run's commit is not known")
    lines = path.read_text().splitlines()
    if len(lines) != 1 or not lines[0].strip():
        raise StudyError(f"{path} holds {len(lines)} lines, not one commit")
    return lines[0].strip()


def placed(text, block, written):
    """The notes with the block's table put between its markers, or appended when it has none yet."""
    begin, end = BEGIN.format(block=block), END.format(block=block)
    if text.count(begin) != text.count(end) or text.count(begin) > 1:
        raise StudyError(f"the notes hold {text.count(begin)} beginnings and {text.count(end)} ends of the "
                         f"{block} table")
    if begin in text:
        head, rest = text.split(begin)
        return head + written + rest.split(end, 1)[1]
    raise StudyError(f"the notes have no place for the {block} table: add the two lines {begin!r} and {end!r}")


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git rev-parse failed: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_tables(plan=PLAN):
    for block, path in NOTES.items():
        steps = [step for step in plan if step.block == block]
        if not steps:
            continue
        results = {step: results_of(step) for step in steps}
        commits = {step: run_commit(step.folder) for step in steps}
        path.write_text(placed(path.read_text(), block, table(block, steps, results, commits)))
        print(f"crossings: the {block} table is in {path.relative_to(ROOT)}")


def run(plan=PLAN, jobs=None, only=()):
    at = commit()
    known = crossings()
    for step in plan:
        unknown = [name for name in step.corners if name not in known]
        if unknown:
            raise StudyError(f"{CORNERS} has no crossing {', '.join(unknown)}")
    for step in plan:
        if only and step.bench not in only:
            continue
        print("crossings: " + " ".join(step.command(jobs)), flush=True)
        (step.folder / RUN_COMMIT).unlink(missing_ok=True)
        done = subprocess.run(step.command(jobs), cwd=ROOT)
        # signoff sim exits with 1 when a row is missed, which the table then shows; a run that gave no figure
        # shows as a miss as well.
        values(step.folder)
        if done.returncode not in (0, 1):
            raise StudyError(f"signoff sim of {step.bench} exited with {done.returncode}")
        (step.folder / RUN_COMMIT).write_text(at + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "tables"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--only", nargs="+", default=())
    options = parser.parse_args(arguments)
    try:
        if options.action == "run":
            run(jobs=options.jobs, only=options.only)
        else:
            write_tables()
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
