"""The sinc3 decimator's RTL in Icarus against the sinc3 model, word for word."""

import random
import re
import subprocess
from pathlib import Path

import pytest

from poise_sigma.sizing import sinc3

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sinc3.v"
BENCH = ROOT / "tests" / "cases" / "sinc3_bench.v"
DEPTH = 65536
LINE = re.compile(r"(\d+) ([01xz]{22})")
TROUBLE = re.compile(r"\b(ERROR|WARNING|FATAL)\b")

ALL_ONES = [357760, 1755776] + [2097152] * 4
ALL_ZEROS = [0] * 6
# ones on the odd taps, which outweigh the even by 4160 (taps 0 to 127) and 4032 (0 to 255): all-ones plus that, halved
ALTERNATING_FROM_ONE = [180960, 879904] + [1048576] * 4
# ones on the even taps: half the all-ones words less half of 4160 and of 4032
ALTERNATING_FROM_ZERO = [176800, 875872] + [1048576] * 4


def compile_bench(folder, rtl=RTL):
    simulator = folder / "sinc3_bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(simulator), str(rtl), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode or result.stdout.strip() or result.stderr.strip():
        raise RuntimeError(f"iverilog failed or warned:\n{result.stdout}{result.stderr}")
    return simulator


def write_stimulus(path, lines):
    path.write_text("".join(f"{reset}{din}\n" for reset, din in lines))


def run(simulator, *arguments):
    return subprocess.run(["vvp", "-n", str(simulator), *arguments], capture_output=True, text=True)


def parse(path):
    """(period, word) for every strobe; the word stays a string, so that x bits show."""
    strobes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{path.name} line {number} is not a period and a 22-bit word: {line!r}")
        period = int(match.group(1))
        if strobes and period <= strobes[-1][0]:
            raise ValueError(f"{path.name} line {number}: period {period} does not follow {strobes[-1][0]}")
        strobes.append((period, match.group(2)))
    return strobes


def simulate(folder, lines):
    simulator = compile_bench(folder)
    write_stimulus(folder / "stimulus.txt", lines)
    output = folder / "words.txt"
    result = run(simulator, f"+stimulus={folder / 'stimulus.txt'}", f"+periods={len(lines)}", f"+output={output}")
    log = result.stdout + result.stderr
    if result.returncode or TROUBLE.search(log):
        raise RuntimeError(f"vvp failed or warned:\n{log}")
    return parse(output)


def held(periods, din=0):
    return [(1, din)] * periods


def released(bits):
    return [(0, bit) for bit in bits]


def random_bits(seed, words, density=0.5):
    generator = random.Random(seed)
    return [int(generator.random() < density) for _ in range(128 * words)]


def periods_of(first, count):
    """Periods of the last bits of words 0 to count - 1, the first bit after reset being at period first."""
    return [first + 128 * k + 127 for k in range(count)]


def values(strobes):
    return [int(word, 2) for _, word in strobes]


# streams against the model

@pytest.mark.parametrize("density", [0.1, 0.5, 0.9])
@pytest.mark.parametrize("seed", [7, 2026])
def test_random_streams(tmp_path, seed, density):
    bits = random_bits(seed, 24, density)
    strobes = simulate(tmp_path, held(3) + released(bits))

    assert [period for period, _ in strobes] == periods_of(3, 24)
    assert values(strobes) == sinc3.words(bits)


def test_literals_against_model():
    assert sinc3.words([1] * 768) == ALL_ONES, "the all-ones literals are wrong"
    assert sinc3.words([0] * 768) == ALL_ZEROS, "the all-zeros literals are wrong"
    assert sinc3.words([1, 0] * 384) == ALTERNATING_FROM_ONE, "the literals of the stream from 1 are wrong"
    assert sinc3.words([0, 1] * 384) == ALTERNATING_FROM_ZERO, "the literals of the stream from 0 are wrong"


@pytest.mark.parametrize(
    "pattern, expected",
    [([1], ALL_ONES), ([0], ALL_ZEROS), ([1, 0], ALTERNATING_FROM_ONE), ([0, 1], ALTERNATING_FROM_ZERO)],
    ids=["ones", "zeros", "alternating_from_one", "alternating_from_zero"],
)
def test_fixed_streams(tmp_path, pattern, expected):
    bits = pattern * (768 // len(pattern))
    strobes = simulate(tmp_path, held(2) + released(bits))

    assert [period for period, _ in strobes] == periods_of(2, 6)
    assert values(strobes) == expected


# reset and unknown bits

@pytest.mark.parametrize("partial", [37, 127])
def test_reset_in_mid_stream(tmp_path, partial):
    before = random_bits(31, 6)[: 5 * 128 + partial]
    after = random_bits(32, 8)
    release = 2 + len(before) + 4
    strobes = simulate(tmp_path, held(2) + released(before) + held(4, 1) + released(after))

    assert [period for period, _ in strobes] == periods_of(2, 5) + periods_of(release, 8)
    assert values(strobes) == sinc3.words(before[: 5 * 128]) + sinc3.words(after)
    assert not any(release - 4 <= period < release for period, _ in strobes)


def test_unknown_input_held_in_reset(tmp_path):
    bits = random_bits(41, 6)
    strobes = simulate(tmp_path, held(5, "x") + released(bits))

    assert not any("x" in word or "z" in word for _, word in strobes)
    assert [period for period, _ in strobes] == periods_of(5, 6)
    assert values(strobes) == sinc3.words(bits)


def test_unknown_bit_spoils_words_until_reset(tmp_path):
    # Verilog's arithmetic makes a whole sum x when any operand bit is x, so one unknown bit outside reset spoils
    # every later word; the modulator's bench holds the decimator in reset until DOUT is valid for that reason.
    before = random_bits(51, 6)
    stream = released(before[:434]) + [(0, "x")] + released(before[435:])
    after = random_bits(52, 5)
    release = 2 + len(stream) + 3
    strobes = simulate(tmp_path, held(2) + stream + held(3) + released(after))

    assert [period for period, _ in strobes] == periods_of(2, 6) + periods_of(release, 5)
    assert values(strobes[:3]) == sinc3.words(before[:384])
    assert all(set(word) == {"x"} for _, word in strobes[3:6])
    assert values(strobes[6:]) == sinc3.words(after)


# missing and garbled inputs

@pytest.mark.parametrize("left_out", ["stimulus", "periods", "output"])
def test_missing_plusarg_fails(tmp_path, left_out):
    simulator = compile_bench(tmp_path)
    write_stimulus(tmp_path / "stimulus.txt", held(2) + released([1] * 128))
    given = {"stimulus": str(tmp_path / "stimulus.txt"), "periods": "130", "output": str(tmp_path / "words.txt")}
    arguments = [f"+{name}={value}" for name, value in given.items() if name != left_out]
    result = run(simulator, *arguments)

    assert result.returncode != 0
    assert f"missing +{left_out}=" in result.stdout + result.stderr


def test_missing_stimulus_file_fails(tmp_path):
    simulator = compile_bench(tmp_path)
    result = run(simulator, f"+stimulus={tmp_path / 'absent.txt'}", "+periods=10", f"+output={tmp_path / 'words.txt'}")

    assert result.returncode != 0
    assert "cannot open the stimulus file" in result.stdout + result.stderr


@pytest.mark.parametrize(
    "lines, periods, message",
    [
        (["10"] + ["00"] * 128, 130, "reset is x at period 129"),
        (["10"] * 10, DEPTH + 1, "+periods=65537 is outside"),
        (["10"] * 10, 0, "+periods=0 is outside"),
        (["10", "00", "2x", "00"], 4, "reset is x at period 2"),
        (["00"] * 4, 4, "STROBE is x after the rising edge of period 0"),
    ],
    ids=["one_period_short", "past_depth", "no_periods", "garbled_line", "no_reset_first"],
)
def test_bad_stimulus_fails(tmp_path, lines, periods, message):
    simulator = compile_bench(tmp_path)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(line + "\n" for line in lines))
    result = run(simulator, f"+stimulus={stimulus}", f"+periods={periods}", f"+output={tmp_path / 'words.txt'}")

    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize(
    "text",
    ["3 000000000000000000001\n", "3 0000000000000000000001 \n", "three 0000000000000000000001\n", "\n",
     "5 0000000000000000000001\n4 0000000000000000000001\n"],
    ids=["short_word", "trailing_space", "word_for_period", "empty_line", "period_backwards"],
)
def test_parser_fails_on_garbled_output(tmp_path, text):
    (tmp_path / "words.txt").write_text(text)
    with pytest.raises(ValueError):
        parse(tmp_path / "words.txt")


def test_parser_fails_on_missing_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse(tmp_path / "words.txt")


def test_compile_fails_on_warning(tmp_path):
    text = RTL.read_text()
    assert text.count("output reg  [21:0] word") == 1
    narrow = tmp_path / "sinc3_narrow.v"
    narrow.write_text(text.replace("output reg  [21:0] word", "output reg  [20:0] word"))

    with pytest.raises(RuntimeError, match="warned"):
        compile_bench(tmp_path, narrow)


def test_simulate_fails_on_fatal(tmp_path):
    with pytest.raises(RuntimeError, match="STROBE is x"):
        simulate(tmp_path, released([0] * 4))
