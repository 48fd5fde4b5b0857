"""Post script of the sndr bench: the co-simulated decimator's words, their spectrum, and the numpy loop's spread.

    python3 benches/sndr_post.py [--folder DIR] [--form short|long] [--corner NAME] [--netlist PATH] [--no-model]

sndr_record.txt (time, CLK, DOUT, RESET, VDD) gives DOUT at each rising edge of CLK after RESET falls, which
are the decimator's bits, and sndr_words.vcd the words at each rise of STROBE. Prints word_mismatches against
the sinc3 model of the bits; SNDR, THD and settle_words of the words; and, at a corner, model_gap_db and
noise_gap_db against 16 runs of the numpy loop fed the extracted R and C as ngspice measures them there.
Under signoff the corner is SIGNOFF_CORNER and the netlist the run's cells.spice."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import sinc3, spectrum, study  # noqa: E402
from poise_sigma.sizing.loop import simulate  # noqa: E402

RECORD = "sndr_record.txt"
WORDS = "sndr_words.vcd"
COLUMNS = ("v(clk)", "v(dout)", "v(reset)", "v(vdd)")
VALUES = ROOT / "poise_sigma" / "sizing" / "values.toml"
WORD_NODES = tuple(f"word{bit}" for bit in range(sinc3.WORD_BITS))
PERIOD = 50e-9
# VDD is a DC source; a record whose supply wanders this far was not the bench's.
STEADY_V = 1e-3
# A rising edge of CLK this near the fall of RESET leaves it unclear which bit is the decimator's first.
RESET_CLEARANCE = 5e-9


LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CORNER_FILES = (LIMITS, ROOT / "study" / "corners.toml")
FORMS = ("short", "long")
BAND_HZ = study.BAND
WORD_RATE_HZ = study.WORD_RATE


class PostError(RuntimeError):
    pass


class Form(NamedTuple):
    warmup_words: int
    words: int
    tone_bin: int

    @property
    def count(self):
        return self.warmup_words + self.words

    @property
    def band_bins(self):
        return study.band_bins(self.words)

    @property
    def noise_bins(self):
        """Decimated bins above the band, up to half the word rate: 5 to 16 of the short form."""
        return self.band_bins + 1, self.words // 2

    @property
    def tone_hz(self):
        return self.tone_bin * WORD_RATE_HZ / self.words


def form(name="short", path=VALUES):
    """The short form of the values file's [sndr_bench], which CI runs, or the sizing study's long form."""
    if name == "long":
        return Form(study.DROPPED_WORDS, study.LONG_WORDS, study.LONG_TONE_BIN)
    if name != "short":
        raise PostError(f"form {name!r} is not one of {', '.join(FORMS)}")
    table = tomllib.loads(Path(path).read_text())
    try:
        entry = table["sndr_bench"]
        counts = entry["warmup_words"], entry["words"], entry["tone_bin"]
    except KeyError as error:
        raise PostError(f"{path} has no sndr_bench entry {error}") from None
    for value in counts:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise PostError(f"{path}: sndr_bench holds {value!r}, not a whole number of words")
    if counts[2] < 1 or counts[2] > Form(*counts).band_bins:
        raise PostError(f"{path}: sndr_bench's tone at bin {counts[2]} lies outside the band's bins")
    if sum(counts[:2]) <= sinc3.FILL_WORDS:
        raise PostError(f"{path}: sndr_bench's {sum(counts[:2])} words hold no word past the sinc3's fill")
    return Form(*counts)


def word_count(path=VALUES):
    """Words of the bench's record: the warm-up words and the words of the FFT."""
    return form("short", path).count


# bitstream

def read_bits(path):
    """(times of the decimator's rising edges of CLK, its bits): the edges after RESET falls."""
    try:
        time, clk, dout, reset, vdd = ngspice.read_vectors(path, COLUMNS)
    except ngspice.SimulationError as error:
        raise PostError(str(error)) from None
    if np.ptp(vdd) > STEADY_V:
        raise PostError(f"{path}: VDD moves by {1e3 * np.ptp(vdd):.3g} mV")
    supply = float(np.mean(vdd))
    if supply <= 0:
        raise PostError(f"{path}: VDD is {supply:g} V")

    high = reset >= supply / 2
    if not high[0]:
        raise PostError(f"{path}: RESET starts low, so the decimator was never reset")
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if falls.size != 1 or rises.size:
        raise PostError(f"{path}: RESET falls {falls.size} times and rises {rises.size} times, not once and never")
    release = float(time[falls[0] + 1])

    edges = ngspice.rising_edges(time, clk, supply)
    if np.any(np.abs(edges - release) < RESET_CLEARANCE):
        raise PostError(f"{path}: a rising edge of CLK lies within {RESET_CLEARANCE * 1e9:g} ns of the fall of RESET")
    try:
        bits = ngspice.rising_edge_bits(time, clk, dout, supply, after=release)
    except ngspice.SimulationError as error:
        raise PostError(f"{path}: {error}") from None
    return edges[edges > release], [int(bit) for bit in bits]


# words

def read_vcd(path):
    """{node: [(time in s, value)]} of a VCD file written by ngspice's eprvcd, values '0', '1', 'x' or 'z'."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    tokens = path.read_text().split()
    scale = None
    names = {}
    changes = {}
    index = 0
    time = None
    try:
        while index < len(tokens):
            token = tokens[index]
            if token == "$timescale":
                end = tokens.index("$end", index)
                scale = timescale(" ".join(tokens[index + 1:end]))
                index = end + 1
            elif token == "$var":
                end = tokens.index("$end", index)
                fields = tokens[index + 1:end]
                if len(fields) < 4:
                    raise PostError(f"{path}: a $var line holds {len(fields)} fields, not 4")
                width, code, name = fields[1:4]
                if width != "1":
                    raise PostError(f"{path}: {name} is {width} bits wide; eprvcd writes single bits")
                names[code] = name
                changes[name] = []
                index = end + 1
            elif token in ("$date", "$version", "$comment", "$scope", "$upscope"):
                index = tokens.index("$end", index) + 1
            elif token in ("$enddefinitions", "$dumpvars", "$end"):
                index += 1 if token != "$enddefinitions" else 2
                if token == "$dumpvars":
                    time = 0
            elif token.startswith("#") and token[1:].isdigit():
                time = int(token[1:])
                index += 1
            elif token[0] in "01xzXZ" and token[1:] in names:
                if time is None or scale is None:
                    raise PostError(f"{path}: a value change before the timescale or the first time")
                changes[names[token[1:]]].append((time * scale, token[0].lower()))
                index += 1
            else:
                raise PostError(f"{path}: cannot read {token!r}")
    except ValueError:
        raise PostError(f"{path}: a section has no $end") from None
    if scale is None or not names:
        raise PostError(f"{path} has no timescale or no signal")
    return changes


def timescale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    number = text.rstrip("munpfs")
    unit = text[len(number):].strip()
    try:
        return float(number) * units[unit]
    except (ValueError, KeyError):
        raise PostError(f"timescale {text!r} is not a number and a unit") from None


def value_at(changes, time):
    """The value after every change up to and including the time."""
    value = None
    for moment, level in changes:
        if moment > time:
            break
        value = level
    return value


def read_words(path):
    """(times of STROBE's rises, words) of the decimator."""
    changes = read_vcd(path)
    missing = [name for name in ("strobe", *WORD_NODES) if name not in changes]
    if missing:
        raise PostError(f"{path} has no {', '.join(missing)}")
    strobe = changes["strobe"]
    rises = [moment for (moment, level), (_, before) in zip(strobe[1:], strobe) if level == "1" and before != "1"]
    if strobe and strobe[0][1] == "1":
        rises.insert(0, strobe[0][0])
    words = []
    for moment in rises:
        levels = [value_at(changes[name], moment) for name in reversed(WORD_NODES)]
        if any(level not in ("0", "1") for level in levels):
            raise PostError(f"{path}: the word at {moment * 1e9:.3f} ns holds a bit that is not 0 or 1")
        words.append(int("".join(levels), 2))
    return rises, words


# comparison

def checked_words(folder, count):
    """(bits, words, lines) of the run: the words against the sinc3 model of the bits."""
    folder = Path(folder)
    edges, bits = read_bits(folder / RECORD)
    if len(bits) != count * sinc3.RATIO:
        raise PostError(f"{folder / RECORD} holds {len(bits)} bits after the reset, not the {count * sinc3.RATIO} of "
                        f"{count} words")
    rises, words = read_words(folder / WORDS)
    if len(words) != count:
        raise PostError(f"{folder / WORDS} holds {len(words)} words, not {count}")

    # Each word comes within the period after the edge of its last bit.
    for index, moment in enumerate(rises):
        last = edges[(index + 1) * sinc3.RATIO - 1]
        if not last < moment < last + PERIOD:
            raise PostError(f"word {index} came at {moment * 1e9:.3f} ns, not within the period after its last bit "
                            f"at {last * 1e9:.3f} ns")

    expected = sinc3.words(bits)
    mismatches = [index for index, (model, decimated) in enumerate(zip(expected, words)) if model != decimated]
    lines = [f"decimated_words = {len(words)}", f"word_mismatches = {len(mismatches)}"]
    if mismatches:
        lines.append(f"first_mismatch_word = {mismatches[0]}")
    return bits, words, lines


# spectrum

def figures(words, shape):
    """SNDR, THD and the tone of the words after the warm-up, settle_words of the whole record, and the noise in
    the bins above the band. Settled: every word from there on lies within 1 % of full scale of a fit of DC, the
    tone and harmonics 2 to 4 to the record's later half."""
    if len(words) != shape.count:
        raise PostError(f"the record holds {len(words)} words, not {shape.count}")
    try:
        settle = spectrum.settle_words(words, shape.tone_bin / shape.words)
        found = spectrum.analyse(words[shape.warmup_words:], shape.tone_bin, shape.band_bins, length=shape.words)
    except ValueError as error:
        raise PostError(str(error)) from None
    return {"sndr_db": found["sndr_db"], "thd_dbc": found["thd_dbc"], "tone_dbfs": found["tone_dbfs"],
            "settle_words": settle,
            "noise_above_band": noise_above_band(words[shape.warmup_words:], shape.noise_bins)}


def noise_above_band(words, bins):
    """Mean-square power of the decimated bins from bins[0] to bins[1], in full-scale units."""
    record = np.asarray(words, dtype=float) / sinc3.FULL_SCALE
    if bins[1] > len(record) // 2:
        raise PostError(f"a record of {len(record)} words has no bin {bins[1]}")
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / len(record) ** 2
    if len(record) % 2 == 0:
        power[-1] /= 2
    return float(np.sum(power[bins[0]:bins[1] + 1]))


# the numpy loop

def loop_comparison():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_comparison as module
    return module


def corner_of(name, files=CORNER_FILES):
    """The corner of that name in the limits file or among the crossing study's corners."""
    known = {corner.name: corner for path in files for corner in ngspice.corners(path)}
    if name not in known:
        raise PostError(f"{' and '.join(str(path) for path in files)} have no corner {name!r}")
    return known[name]


def measured_loops(netlist, corner, folder):
    """The numpy loop of each trip point of the sizing study, fed R and C of the netlist as ngspice measures them
    under the corner's header; and those parts."""
    comparison = loop_comparison()
    try:
        found = comparison.extracted(netlist)
        parts = comparison.measure(corner, found, folder)
    except (comparison.ComparisonError, ngspice.SimulationError, ValueError) as error:
        raise PostError(f"R and C at {corner.name}: {error}") from None
    loops = [comparison.loop_at(parts, found, corner.vdd, offset) for offset in study.OFFSETS_MV
             for _ in study.PHASES]
    return loops, parts


def model_runs(loops, shape, phases=None):
    """Figures of the numpy loops from power-on, each with its start phase of the sine in radians, on the bench's
    record. The phases default to the sizing study's four for each of its trip points."""
    if phases is None:
        phases = [phase for _ in study.OFFSETS_MV for phase in study.PHASES]
    phases = np.asarray(phases, dtype=float)[:, None, None]
    if len(loops) != len(phases):
        raise PostError(f"{len(loops)} loops for {len(phases)} start phases")
    vdd = np.array([loop.vdd for loop in loops])[:, None, None]
    frequency = shape.tone_hz

    def source(t):
        return vdd / 2 + vdd / 4 * np.sin(2 * np.pi * frequency * t[None] + phases)

    record = simulate(loops, shape.count * sinc3.RATIO, source, start="zero")
    runs = []
    for bits in record.bits:
        words = sinc3.words(bits)
        runs.append(figures(words, shape) | {"words": words})
    return runs


def gaps(bench, runs):
    """model_gap_db, how far the bench's SNDR lies below the runs' least (zero at or above it), and noise_gap_db,
    its noise above the band against the runs' median, in dB."""
    if not runs:
        raise PostError("no run of the numpy loop")
    least = min(run["sndr_db"] for run in runs)
    median = float(np.median([run["noise_above_band"] for run in runs]))
    if not (median > 0 and bench["noise_above_band"] > 0):
        raise PostError("a record holds no noise above the band")
    return {"model_gap_db": max(0.0, least - bench["sndr_db"]),
            "noise_gap_db": 10 * math.log10(bench["noise_above_band"] / median),
            "model_sndr_least_db": least, "model_sndr_most_db": max(run["sndr_db"] for run in runs),
            "model_sndr_median_db": float(np.median([run["sndr_db"] for run in runs])),
            "model_thd_median_dbc": float(np.median([run["thd_dbc"] for run in runs]))}


def analysis(folder, form_name="short", corner=None, netlist=None, model=True):
    """(lines 'name = value' of the bench's figures, the words, the numpy loop's runs or None)."""
    shape = form(form_name)
    bits, words, lines = checked_words(folder, shape.count)
    found = figures(words, shape)
    lines += [f"sndr_db = {found['sndr_db']:.4f}", f"thd_dbc = {found['thd_dbc']:.4f}",
              f"tone_dbfs = {found['tone_dbfs']:.4f}", f"settle_words = {found['settle_words']}"]
    if not model:
        return lines, words, None
    if corner is None or netlist is None:
        raise PostError("the numpy loop needs a corner and a netlist (or --no-model)")
    loops, parts = measured_loops(netlist, corner_of(corner), Path(folder) / "passives")
    runs = model_runs(loops, shape)
    difference = gaps(found, runs)
    lines += [f"{name} = {value:.4f}" for name, value in difference.items()]
    lines += [f"model_{name} = {parts[name]:.6g}" for name in ("rin", "rfb", "r2", "c1", "c2")]
    return lines, words, runs


def measure(folder, form_name="short", corner=None, netlist=None, model=True):
    """Lines 'name = value' of the bench's figures from the records in the folder."""
    return analysis(folder, form_name, corner, netlist, model)[0]


def shown(folder):
    """The folder relative to the project, where it lies inside it."""
    path = Path(folder).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", help="the run's folder; signoff's SIGNOFF_DIR when not given")
    parser.add_argument("--form", choices=FORMS, default="short")
    parser.add_argument("--corner", help="corner of the limits file; signoff's SIGNOFF_CORNER when not given")
    parser.add_argument("--netlist", help="the extracted modulator; the run folder's cells.spice when not given")
    parser.add_argument("--no-model", action="store_true", help="leave out the numpy loop's spread")
    parser.add_argument("--write-words", type=Path, help="also write the decimated words here, one a line")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sndr_post: no --folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    corner = options.corner or os.environ.get("SIGNOFF_CORNER")
    netlist = options.netlist or Path(folder) / "cells.spice"
    try:
        lines, words, _ = analysis(folder, options.form, corner, netlist, not options.no_model)
        if options.write_words:
            heading = (f"# Decimated words of the sndr bench's {options.form} form at {corner or 'no named corner'}, "
                       f"written by benches/sndr_post.py --write-words at commit {study.commit()} from the run in "
                       f"{shown(folder)}")
            options.write_words.write_text("\n".join([heading, *map(str, words)]) + "\n")
    except (PostError, ValueError, OSError) as error:
        print(f"sndr_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
