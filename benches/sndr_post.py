"""Post script of the sndr bench: the co-simulated decimator's words against the sinc3 model of the bitstream.

    python3 benches/sndr_post.py [--folder DIR]

sndr_record.txt (time, CLK, DOUT, RESET, VDD) gives DOUT at each rising edge of CLK after RESET falls, which
are the decimator's bits, and sndr_words.vcd the words at each rise of STROBE. Prints word_mismatches."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import sinc3  # noqa: E402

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


class PostError(RuntimeError):
    pass


def word_count(path=VALUES):
    """Words of the bench's record: the warm-up words and the words of the FFT."""
    table = tomllib.loads(Path(path).read_text())
    try:
        entry = table["sndr_bench"]
        counts = entry["warmup_words"], entry["words"]
    except KeyError as error:
        raise PostError(f"{path} has no sndr_bench entry {error}") from None
    for value in counts:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise PostError(f"{path}: sndr_bench holds {value!r}, not a whole number of words")
    if sum(counts) <= sinc3.FILL_WORDS:
        raise PostError(f"{path}: sndr_bench's {sum(counts)} words hold no word past the sinc3's fill")
    return sum(counts)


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

def measure(folder):
    """Lines 'name = value' of the bench's figures from the records in the folder."""
    folder = Path(folder)
    count = word_count()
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
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", help="the run's folder; signoff's SIGNOFF_DIR when not given")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sndr_post: no --folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        lines = measure(folder)
    except (PostError, ValueError, OSError) as error:
        print(f"sndr_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
