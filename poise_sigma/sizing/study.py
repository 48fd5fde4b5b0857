"""The sizing study: values of the loop for 1.8 V and 20 MHz, chosen against the specification.

python -m poise_sigma.sizing.study FOLDER [--passives TABLE.toml] [--no-paper] [--values PATH]
"""

import argparse
import itertools
import math
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import sinc3, spectrum
from .loop import Loop, lowpass, simulate

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
VALUES = Path(__file__).with_name("values.toml")
PASSIVES = Path(__file__).with_name("passives.toml")

# the loop as built
VDD = 1.8
CLOCK = 20e6
DELAY = 0.5
BAND = 20e3
WORD_RATE = CLOCK / sinc3.RATIO

# long form of the sndr bench
LONG_WORDS = 256
LONG_TONE_BIN = 7
DROPPED_WORDS = 8

# short form, as CI runs it
SHORT_WORDS = 32
SHORT_TONE_BIN = 1

# fixed parts of the loop
WIDTH_R1 = 5.73
SEGMENTS_R1 = 2
WIDTH_R2 = 0.69
DIVIDER = 1e6
DECOUPLING = 2e-12
DRIVER_SHARE_PCT = 0.2
MISMATCH_PCT_UM = 4.64

# Supply parts that the loop model does not hold, from the plan's budget: the comparator's mean
# current as measured after extraction at ff_125, and the switching of drivers and decimator input.
COMPARATOR_UA = 15.8
SWITCHING_UA = 5.0

# Parts of the area that the study does not draw: the comparator with its rings as built, and
# the flip-flop, drivers and routing, which are a guess until the modulator is laid out.
COMPARATOR_UM2 = 1776.0
ROUTING_SHARE = 0.3

# margins the chosen values must keep at every corner
MARGIN_SNDR_DB = 10.0
MARGIN_THD_DB = 10.0
MARGIN_GAIN_PCT = 0.5
MARGIN_SUPPLY_UA = 10.0
MARGIN_AREA_UM2 = 10000.0

# what the gain bench must resolve
GAIN_RESOLUTION_PCT = 0.1

# window of the CI gain bench
CI_GAIN_RATIO = 128
RESOLUTION_STEP_PCT = 0.01


@dataclass(frozen=True)
class Candidate:
    """Rin = r1 and Rfb = r1 (1 + trim), drawn with segments of equal width and count."""
    r1: float
    c1: float
    r2: float
    c2: float
    trim: float = 0.0

    @property
    def rfb(self):
        return self.r1 * (1 + self.trim)

    @property
    def label(self):
        return (f"R1 {self.r1 / 1e3:g}k C1 {self.c1 * 1e12:g}p R2 {self.r2 / 1e6:g}M "
                f"C2 {self.c2 * 1e12:g}p trim {100 * self.trim:+g}%")


@dataclass(frozen=True)
class Case:
    """One corner in one view of the kit's resistors: as ngspice simulates them, or with the card's
    temperature coefficients of the body, which ngspice leaves out."""
    corner: str
    view: str
    resistance: float
    capacitance: float
    body: float       # body capacitance of the Rin and Rfb segment as drawn by default, F
    body_r2: float    # body capacitance per um of R2's length, F


def limits(path=LIMITS):
    """{row name: (figure, min, max)} of the locked specification, and its corner names."""
    data = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: (row["figure"], row.get("min"), row.get("max")) for row in data.get("spec", [])}
    names = [corner["name"] for corner in data.get("corner", [])]
    if not rows or not names:
        raise ValueError(f"{path} holds no spec rows or no corners")
    return rows, names


def cases(table, corner_names):
    """Cases of every corner and both views from the passives table."""
    found = []
    corners = table.get("corner", {})
    reference = corners.get("tt_27", {})
    for name in corner_names:
        if name not in corners:
            raise ValueError(f"the passives table has no corner {name}")
        row = corners[name]
        try:
            resistance = float(row["rin_rfb"]["ratio_to_tt_27"])
            capacitance = float(row["mim_ff"]) / float(reference["mim_ff"])
            card = float(row["card_factor"])
            body = float(row["rin_rfb"]["body_ff"]) * 1e-15 / table["geometry"]["rin_rfb"]["segments"]
            body_r2 = float(row["r2"]["body_ff"]) * 1e-15 / float(table["geometry"]["r2"]["l_um"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"the passives table's corner {name} lacks a figure: {error}") from None
        for value in (resistance, capacitance, card, body, body_r2):
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"the passives table's corner {name} holds {value}")
        # The loop scales every capacitance by the MiM's factor, so the bodies are given at tt.
        body, body_r2 = body / capacitance, body_r2 / capacitance
        found.append(Case(name, "ngspice", resistance, capacitance, body, body_r2))
        found.append(Case(name, "card", resistance * card, capacitance, body, body_r2))
    return found


def geometry(table):
    """Default segment of Rin and Rfb (w, l, resistance per segment at tt_27) and the MiM unit."""
    shape = table["geometry"]["rin_rfb"]
    per_segment = float(table["corner"]["tt_27"]["rin_rfb"]["resistance_ohm"]) / shape["segments"]
    mim = table["geometry"]["mim"]
    return {"w": float(shape["w_um"]), "l": float(shape["l_um"]), "segment_ohm": per_segment,
            "mim_w": float(mim["w_um"]), "mim_unit_f": float(table["corner"]["tt_27"]["mim_ff"]) * 1e-15}


def segment_length(resistance, width, table):
    """Length of one segment for a resistance, scaled from the default segment measured at tt_27.
    The heads are 0.03 % of that segment and are scaled with it."""
    shape = geometry(table)
    return resistance / shape["segment_ohm"] * shape["l"] * width / shape["w"]


def loop_at(candidate, case, table, delay=DELAY, offset=0.0):
    """The candidate's loop at a case, with the kit's lumped body capacitances."""
    length_r1 = segment_length(candidate.r1 / SEGMENTS_R1, WIDTH_R1, table)
    body_r1 = case.body * length_r1 / geometry(table)["l"] * SEGMENTS_R1
    length_r2 = segment_length(candidate.r2, WIDTH_R2, table)
    nominal = Loop(rin=candidate.r1, rfb=candidate.rfb, c1=candidate.c1, r2=candidate.r2, c2=candidate.c2,
                   vdd=VDD, clock=CLOCK, delay=delay, offset=offset,
                   rin_body=body_r1, rfb_body=body_r1 * (1 + candidate.trim), r2_body=case.body_r2 * length_r2,
                   rin_segments=SEGMENTS_R1, rfb_segments=SEGMENTS_R1,
                   divider=DIVIDER, decoupling=DECOUPLING)
    return nominal.scaled(resistance=case.resistance, capacitance=case.capacitance)


def sine(amplitude_fraction, tone_bin, words, phase=0.0):
    frequency = tone_bin * WORD_RATE / words
    return lambda t: VDD / 2 + amplitude_fraction * VDD / 2 * np.sin(2 * np.pi * frequency * t + phase)


def long_form(bits):
    words = sinc3.words(bits)
    return spectrum.settled(words, DROPPED_WORDS, LONG_TONE_BIN, band_bins(LONG_WORDS),
                            length=LONG_WORDS)


def band_bins(words):
    return int(BAND / (WORD_RATE / words))


DC_POINTS = (0.10, 0.25, 0.50, 0.75, 0.90)


def evaluate(candidate, case_list, table, periods_dc=20000, settle_dc=2000):
    """Figures of one candidate at every case: long-form SNDR and THD from power-on, systematic gain
    error from 25 % and 75 % of VDD, INL over 10 % to 90 %, and the mean VDD current at mid-scale."""
    periods = (DROPPED_WORDS + LONG_WORDS) * sinc3.RATIO
    loops = [loop_at(candidate, case, table) for case in case_list]
    record = simulate(loops, periods, sine(0.5, LONG_TONE_BIN, LONG_WORDS), start="zero")
    dc_loops = [loop for loop in loops for _ in DC_POINTS]
    dc_inputs = [fraction * VDD for _ in loops for fraction in DC_POINTS]
    dc = simulate(dc_loops, periods_dc, dc_inputs, start="mid", averages_from=settle_dc)
    density = dc.bits[:, settle_dc:].mean(axis=1).reshape(len(loops), len(DC_POINTS))
    x_mean = dc.means["x"].reshape(len(loops), len(DC_POINTS))

    results = []
    for index, (case, loop) in enumerate(zip(case_list, loops)):
        figures = long_form(record.bits[index])
        levels = density[index] * VDD
        inputs = np.array(DC_POINTS) * VDD
        gain = (levels[3] - levels[1]) / (inputs[3] - inputs[1])
        # charge balance: density VDD = VDD + ratio VIN - (1 + ratio) mean(X), ratio = Rfb / Rin
        ratio = loop.rfb / loop.rin
        gain_x = ratio - (1 + ratio) * (x_mean[index, 3] - x_mean[index, 1]) / (inputs[3] - inputs[1])
        slope, intercept = np.polyfit(inputs, levels, 1)
        inl = 100 * np.max(np.abs(levels - (slope * inputs + intercept))) / VDD

        # mean VDD current at mid-scale: Rfb while the driver is high, and the divider
        high = 1 - density[index, 2]
        rfb_ua = 1e6 * high * (VDD - x_mean[index, 2]) / loop.rfb
        divider_ua = 1e6 * VDD / (2 * loop.divider)
        results.append({
            "corner": case.corner, "view": case.view,
            "sndr_db": figures["sndr_db"], "thd_dbc": figures["thd_dbc"],
            "settle_words": figures["settle_words"],
            "gain_error_pct": 100 * (gain - 1), "gain_error_from_x_pct": 100 * (gain_x - 1),
            "inl_pct": inl,
            "supply_ua": rfb_ua + divider_ua + COMPARATOR_UA + SWITCHING_UA,
        })
    return results


def mismatch_3sigma_pct(candidate, table):
    """Three sigma of the Rin to Rfb ratio from the kit's coefficient over each whole resistor."""
    length = segment_length(candidate.r1 / SEGMENTS_R1, WIDTH_R1, table) * SEGMENTS_R1
    return 3 * math.sqrt(2) * MISMATCH_PCT_UM / math.sqrt(WIDTH_R1 * length)


def area_um2(candidate, table):
    """Area of the passives as our generators draw them, plus the comparator and a routing share."""
    import klayout.db as db

    from ..primitives.mim import mim_array
    from ..primitives.resistor import resistor_pair

    layout = db.Layout()

    def pair(width, length, segments):
        order = "ABBA" if segments % 2 == 0 else "ABAB"
        return resistor_pair(layout, width, round(length, 2), segments, order).cell.dbbox().area()

    length_r1 = segment_length(candidate.r1 / SEGMENTS_R1, WIDTH_R1, table)
    resistors = pair(WIDTH_R1, length_r1, SEGMENTS_R1)
    r2_segments = 2
    length_r2 = segment_length(candidate.r2 / r2_segments, WIDTH_R2, table)
    # R2 alone is half of a pair of its own segments.
    resistors += pair(WIDTH_R2, length_r2, r2_segments) / 2
    resistors += pair(WIDTH_R2, segment_length(DIVIDER / 2, WIDTH_R2, table), 2)

    unit = geometry(table)["mim_unit_f"]
    side = geometry(table)["mim_w"]
    first, second = max(1, round(candidate.c1 / unit)), max(1, round(candidate.c2 / unit))
    capacitors = mim_area(mim_array, layout, (first, second), side)
    capacitors += mim_area(mim_array, layout, (max(1, round(DECOUPLING / unit)), 0), side)
    parts = resistors + capacitors + COMPARATOR_UM2
    return parts * (1 + ROUTING_SHARE), {"resistors": resistors, "capacitors": capacitors}


def mim_area(mim_array, layout, counts, side):
    """Area of a common-centroid array holding the counts of units, with its dummy ring. A lone
    capacitor is drawn as two equal groups joined above."""
    counts = tuple(c for c in counts if c > 0)
    if len(counts) == 1:
        half = max(1, counts[0] // 2)
        counts = (half, counts[0] - half) if counts[0] > 1 else (1, 1)
    total = sum(counts)
    best = None
    for rows in range(1, total + 1):
        columns = -(-total // rows)
        if rows * columns != total:
            continue
        try:
            block = mim_array(layout, list(counts), side, side, rows, columns, dummies=True)
        except ValueError:
            continue
        area = block.cell.dbbox().area()
        best = area if best is None else min(best, area)
    if best is None:
        # ratios that no exact array holds: round up to the next even total
        return mim_area(mim_array, layout, (counts[0], counts[1] + 1), side)
    return best


def budget(candidate, results, table, settling=None, lengths=None):
    """Worst figures over the cases and the gain budget: |systematic + driver| + 3 sigma. With the
    warm-up runs given, also the most words that the short form needs to settle from power-on, and
    with the gain records, the periods per input of the shortest gain record."""
    sigma3 = mismatch_3sigma_pct(candidate, table)
    systematic = [r["gain_error_pct"] for r in results]
    gain_worst = max(max(abs(value), abs(value + DRIVER_SHARE_PCT)) for value in systematic) + sigma3
    area, parts = area_um2(candidate, table)
    return {
        "sndr_db": min(r["sndr_db"] for r in results),
        "thd_dbc": max(r["thd_dbc"] for r in results),
        "gain_systematic_pct": [min(systematic), max(systematic)],
        "gain_mismatch_3sigma_pct": sigma3,
        "gain_budget_pct": gain_worst,
        "inl_pct": max(r["inl_pct"] for r in results),
        "supply_ua": max(r["supply_ua"] for r in results),
        "area_um2": area,
        "area_parts_um2": parts,
        "settle_words": max(row["settle_words"] for row in settling) if settling else None,
        "gain_periods": (gain_periods(lengths) or (None,))[0] if lengths else None,
    }


def passes(worst, rows):
    """Whether the worst figures keep the margins under every binding row. A figure that is missing
    does not pass."""
    return (worst["sndr_db"] >= rows["sndr_db"][1] + MARGIN_SNDR_DB
            and worst["thd_dbc"] <= rows["thd_dbc"][2] - MARGIN_THD_DB
            and worst["gain_budget_pct"] <= rows["gain_error_pct"][2] - MARGIN_GAIN_PCT
            and worst["supply_ua"] <= rows["supply_current_ua"][2] - MARGIN_SUPPLY_UA
            and worst["area_um2"] <= rows["area_um2"][2] - MARGIN_AREA_UM2
            and isinstance(worst.get("settle_words"), int) and worst["settle_words"] <= DROPPED_WORDS
            and isinstance(worst.get("gain_periods"), int))


def choose(table_of_worst, rows):
    """Among the candidates that keep every margin, the one of the shortest gain record that resolves
    the gain to GAIN_RESOLUTION_PCT, then the one of least area, then the one of the smallest gain
    budget, the row with the least margin. A tie on all three is an error, not a choice by name."""
    passing = [(worst["gain_periods"], worst["area_um2"], worst["gain_budget_pct"], label)
               for label, worst in table_of_worst.items() if passes(worst, rows)]
    if not passing:
        raise ValueError("no candidate keeps its margins under every row")
    passing.sort()
    if len(passing) > 1 and passing[0][:3] == passing[1][:3]:
        raise ValueError(f"candidates {passing[0][3]} and {passing[1][3]} tie on record, area and gain budget")
    return passing[0][3]


CANDIDATES = [Candidate(r1, c1, r2, c2, trim) for r1, c1, r2, c2, trim in itertools.product(
    (200e3, 300e3), (1.25e-12, 2.5e-12, 5e-12), (1e6, 2e6), (5e-12, 10e-12), (0.0, 0.005, 0.01))]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "poise_sigma", "benches"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


# record lengths of the benches

OFFSETS_MV = (-20.0, -13.0, -6.0, 1.0)
PHASES = (0.0, 0.5 * math.pi, math.pi, 1.5 * math.pi)
GAIN_RATIOS = (64, 96, 128, 192, 256, 384, 512, 768)
SETTLE_STEP = 16


def warmup(candidate, case_list, table):
    """Words until the short-form record settles, from power-on, over trip points and start phases.

    Also the short-form SNDR with the warm-up words dropped and with every word kept."""
    words_total = DROPPED_WORDS + SHORT_WORDS
    periods = words_total * sinc3.RATIO
    frequency = SHORT_TONE_BIN * WORD_RATE / SHORT_WORDS
    variants = [(case, offset, phase) for case in case_list for offset in OFFSETS_MV for phase in PHASES]
    loops = [loop_at(candidate, case, table, offset=offset / 1000) for case, offset, _ in variants]
    phases = np.array([phase for _, _, phase in variants])[:, None, None]

    def source(t):
        return VDD / 2 + VDD / 4 * np.sin(2 * np.pi * frequency * t[None] + phases)

    record = simulate(loops, periods, source, start="zero")
    found = []
    for index, (case, offset, phase) in enumerate(variants):
        words = sinc3.words(record.bits[index])
        settle = spectrum.settle_words(words, SHORT_TONE_BIN / SHORT_WORDS)
        kept = spectrum.analyse(words[:SHORT_WORDS], SHORT_TONE_BIN, band_bins(SHORT_WORDS))
        dropped = spectrum.analyse(words[DROPPED_WORDS:], SHORT_TONE_BIN, band_bins(SHORT_WORDS))
        found.append({"corner": case.corner, "view": case.view, "offset_mv": offset, "phase_rad": phase,
                      "settle_words": settle, "sndr_kept_db": kept["sndr_db"],
                      "sndr_dropped_db": dropped["sndr_db"]})
    return found


def gain_errors(candidate, case_list, table, long_periods=20000, long_settle=2000):
    """{sinc3 ratio: gain error in percent at each start searched}, the worst over every case and trip
    point, for a window of sinc3-weighted means at 25 % and 75 % of VDD against the long-run gain."""
    variants = [(case, offset) for case in case_list for offset in OFFSETS_MV]
    loops = [loop_at(candidate, case, table, offset=offset / 1000) for case, offset in variants]
    inputs = (0.25 * VDD, 0.75 * VDD)
    batch = [loop for loop in loops for _ in inputs]
    levels = [value for _ in loops for value in inputs]
    record = simulate(batch, long_periods, levels, start="mid", averages_from=long_settle)
    density = record.bits.astype(float)
    long_gain = (density[1::2, long_settle:].mean(axis=1) - density[0::2, long_settle:].mean(axis=1)) * 2
    searched = long_periods // 4

    errors = {}
    for ratio in GAIN_RATIOS:
        taps = sinc3.weights(ratio)
        window = taps.size
        means = np.array([np.convolve(row[:searched + window], taps, mode="valid")
                          for row in density])
        error = np.abs((means[1::2] - means[0::2]) * 2 - long_gain[:, None]) * 100
        errors[ratio] = error.max(axis=0)
    return errors


def gain_record(candidate, case_list, table, long_periods=20000, long_settle=2000):
    """Settling and window of the gain bench: for each sinc3 ratio, the least number of settling
    periods after which the gain is within GAIN_RESOLUTION_PCT of the long-run gain at every later
    start searched, and the worst error over every start searched."""
    return record_lengths(gain_errors(candidate, case_list, table, long_periods, long_settle))


def record_lengths(errors):
    results = {}
    for ratio, error in errors.items():
        settle, worst = settled_from(error, GAIN_RESOLUTION_PCT, SETTLE_STEP)
        results[ratio] = {"window_periods": window_periods(ratio), "settle_periods": settle, "worst_pct": worst,
                          "worst_over_starts_pct": float(np.max(error))}
    return results


def window_periods(ratio):
    return 3 * sinc3.check_ratio(ratio) - 2


def ci_window(errors, ratio=CI_GAIN_RATIO):
    """Window of the CI gain bench: its resolution, the worst error over every start searched rounded
    up to RESOLUTION_STEP_PCT, and the settling after which the error stays within it."""
    if ratio not in errors:
        raise ValueError(f"the gain record holds no sinc3 of {ratio}")
    error = np.asarray(errors[ratio], dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise ValueError(f"the gain error of a sinc3 of {ratio} is not a non-empty row of finite numbers")
    worst = float(np.max(error))
    # Round the quotient before taking the ceiling, because 0.28 / 0.01 comes out just above 28.
    resolution = math.ceil(round(worst / RESOLUTION_STEP_PCT, 6)) * RESOLUTION_STEP_PCT
    resolution = round(resolution, 6)
    settle, _ = settled_from(error, resolution, SETTLE_STEP)
    return {"sinc3_ratio": ratio, "settle_periods": settle, "window_periods": window_periods(ratio),
            "resolution_pct": resolution, "worst_pct": worst, "worst_start": int(np.argmax(error)),
            "worst_second_half_pct": float(np.max(error[error.size // 2:]))}


def settled_from(error, limit, step):
    """(settling, worst error from there on) for the first start on a grid of `step` after which the
    error stays within `limit` at every later start searched, or (None, None).

    A start where the error merely dips inside the limit does not count: the bench's window starts
    at one point, and a small change of the loop moves the dips. Only a start in the first half of
    the row is taken, so that at least as many later starts are judged as come before it."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise ValueError("the error must be a non-empty row of finite numbers")
    worst_after = np.maximum.accumulate(error[::-1])[::-1][:error.size // 2 + 1:step]
    good = np.flatnonzero(worst_after <= limit)
    if not good.size:
        return None, None
    return int(good[0]) * step, float(worst_after[good[0]])


def gain_periods(lengths):
    """(periods per input, ratio) of the shortest gain record that resolves the gain, or None."""
    usable = [(row["settle_periods"] + row["window_periods"], ratio) for ratio, row in lengths.items()
              if row["settle_periods"] is not None]
    return min(usable) if usable else None


# confirmation against ngspice and the derivation

PAPER = dict(rin=50e3, rfb=50e3, c1=10e-12, r2=1e6, c2=10e-12, vdd=5.0, clock=10e6)
PAPER_FILTER = (16e3, 0.33)
PAPER_RAMP = 10e-3
# The deck's feedback follows the clock edge by a 1 ns ramp, which acts as a step half-way up.
PAPER_DELAY = 0.5e-9 * PAPER["clock"]


def paper_numpy(delay, periods, vdd=PAPER["vdd"], ramp=PAPER_RAMP):
    loop = Loop(**PAPER, delay=delay)
    record = simulate(loop, periods, lambda t: vdd * np.clip(t / ramp, 0, 1), start="mid")
    filtered = lowpass(record.bits[0].astype(float) * vdd, 1 / PAPER["clock"], *PAPER_FILTER, initial=0.0)
    return record.bits[0], filtered


def compare_paper(ngspice_run, delay):
    """The filtered ramps of ngspice and of the numpy loop at the ngspice sample times, and the
    largest difference in percent of VDD. Both filters start at rest at 0 V, as the deck's does."""
    bits = np.asarray(ngspice_run.bits, dtype=float)
    times = np.asarray(ngspice_run.times, dtype=float)
    values = np.asarray(ngspice_run.filtered, dtype=float)
    if bits.size < 4 or times.size == 0 or times.size != values.size:
        raise ValueError("the ngspice run holds fewer than four bits or no filtered samples")
    period = 1 / PAPER["clock"]
    ours_bits, ours = paper_numpy(delay, bits.size)
    index = np.clip(np.round(times / period).astype(int) - 1, 0, bits.size - 1)
    difference = 100 * (ours[index] - values) / PAPER["vdd"]
    ngspice_python = lowpass(bits * PAPER["vdd"], period, *PAPER_FILTER, initial=0.0)[index]
    quarter = bits.size // 4
    return {
        "worst_pct": float(np.max(np.abs(difference))),
        "filter_check_pct": float(np.max(np.abs(100 * (ngspice_python - values) / PAPER["vdd"]))),
        "loop_pct": float(np.max(np.abs(100 * (ours[index] - ngspice_python) / PAPER["vdd"]))),
        "density_ngspice": float(bits.mean()), "density_numpy": float(ours_bits.mean()),
        "quarters_ngspice": [float(bits[:quarter].mean()), float(bits[-quarter:].mean())],
        "quarters_numpy": [float(ours_bits[:quarter].mean()), float(ours_bits[-quarter:].mean())],
        "times": times, "ngspice": values, "numpy": ours[index],
    }


def paper_noise(ngspice_bits, delay, start=17000, length=2 ** 16):
    """Noise of the paper's loop in octaves above the band over the middle of the ramp: from ngspice's
    bits, from the numpy loop's bits, and through the circuit NTF with the numpy loop's quantizer gain."""
    bits = np.asarray(ngspice_bits, dtype=float)
    if bits.size < start + length:
        raise ValueError(f"the ngspice record holds {bits.size} bits, not the {start + length} needed")
    loop = Loop(**PAPER, delay=delay)
    record = simulate(loop, start + length, lambda t: loop.vdd * np.clip(t / PAPER_RAMP, 0, 1), start="mid",
                      trace=True)
    window = slice(start, start + length)
    y = record.trace[0, window] - loop.vdd / 2
    ours = (record.bits[0, window].astype(float) - 0.5) * loop.vdd
    theirs = (bits[window] - 0.5) * loop.vdd
    k = float(np.dot(ours, y) / np.dot(y, y))
    white = 2 * np.var(ours - k * y) / loop.clock
    bands = [(lo, 2 * lo) for lo in (20e3, 40e3, 80e3, 160e3, 320e3)]
    centres = [math.sqrt(lo * hi) for lo, hi in bands]
    derived = derived_at(loop, k, centres)["ntf_full"]
    found = {"k": k, "band_centres_hz": centres, "noise_full_db": [10 * math.log10(white * n ** 2) for n in derived]}
    for name, values in (("noise_ngspice_db", theirs), ("noise_numpy_db", ours)):
        freqs, psd = welch(values, loop.clock, detrend=True)
        found[name] = [10 * math.log10(psd[(freqs >= lo) & (freqs < hi)].mean()) for lo, hi in bands]
    return found


def derived_at(loop, k, frequencies):
    """|STF| and |NTF| of the full circuit with quantizer gain k, |STF| of the paper's method (k = 1)
    and of the paper's equation 6, at the given frequencies."""
    from . import derivation as d

    values = d.values(loop.rin, loop.c1, loop.r2, loop.c2, rfb=loop.rfb)
    stf_full, ntf_full, _ = d.solve_output(separate_node=False)
    stf_method, ntf_method, _ = d.ours()
    stf_paper, ntf_paper, _ = d.paper()
    functions = {
        "stf_full": stf_full.subs(d.gain, k), "ntf_full": ntf_full.subs(d.gain, k),
        "stf_method": stf_method, "ntf_method": ntf_method, "stf_paper": stf_paper, "ntf_paper": ntf_paper,
    }
    return {name: [abs(d.evaluate(expression, values, f)) for f in frequencies]
            for name, expression in functions.items()}


STF_BINS = (7, 33, 66, 164, 328)   # of a 2^16-period record at 20 MHz: 2.1 to 100 kHz


def transfer_check(loop, periods=2 ** 16, settle=4096, amplitude=0.05):
    """The loop's measured |STF| at a few frequencies and its noise density in octave bands,
    against the derived functions with the measured quantizer gain."""
    fs = loop.clock
    frequencies = [m * fs / periods for m in STF_BINS]
    phases = np.zeros(len(frequencies))
    tones = np.array(frequencies)[:, None, None]

    def source(t):
        return loop.vdd / 2 + amplitude * loop.vdd * np.sin(2 * np.pi * tones * t[None] + phases[:, None, None])

    # A DC input at mid-scale idles at half the clock, so the noise is taken from the lowest tone's run.
    record = simulate([loop] * len(frequencies), periods + settle, source, start="mid",
                      averages_from=settle, trace=True)
    stf = []
    n = np.arange(periods)
    for index, m in enumerate(STF_BINS):
        v = (record.bits[index, settle:].astype(float) - 0.5) * loop.vdd
        # the decision at edge k stands for the input at about that edge
        component = 2 * abs(np.dot(v, np.exp(-2j * np.pi * m * n / periods))) / periods
        stf.append(component / (amplitude * loop.vdd))

    y = record.trace[0, settle:] - loop.vdd / 2 - loop.offset
    v = (record.bits[0, settle:].astype(float) - 0.5) * loop.vdd
    k = float(np.dot(v, y) / np.dot(y, y))
    error = v - k * y
    density = welch(v, fs)
    bands = [(lo, 2 * lo) for lo in (10e3, 20e3, 40e3, 80e3, 160e3, 320e3, 640e3)]
    centres = [math.sqrt(lo * hi) for lo, hi in bands]
    derived = derived_at(loop, k, frequencies + centres)
    white = 2 * np.var(error) / fs
    measured_db, predicted_db, paper_db = [], [], []
    freqs, psd = density
    for (lo, hi), centre, ntf, ntf_paper in zip(bands, centres, derived["ntf_full"][len(frequencies):],
                                              derived["ntf_paper"][len(frequencies):]):
        inside = (freqs >= lo) & (freqs < hi)
        measured_db.append(10 * math.log10(psd[inside].mean()))
        predicted_db.append(10 * math.log10(white * ntf ** 2))
        paper_db.append(10 * math.log10(white * ntf_paper ** 2))
    return {
        "k": k, "frequencies_hz": frequencies, "stf_measured": stf,
        "stf_full": derived["stf_full"][:len(frequencies)], "stf_method": derived["stf_method"][:len(frequencies)],
        "stf_paper": derived["stf_paper"][:len(frequencies)],
        "band_centres_hz": centres, "noise_measured_db": measured_db, "noise_full_db": predicted_db,
        "noise_paper_db": paper_db, "density": density,
    }


def welch(values, rate, segment=2 ** 13, detrend=False):
    """One-sided power density by averaged Hann-windowed periodograms with half overlap. Each segment
    loses its mean, or with detrend its straight line, which a ramp at the input needs."""
    window = np.hanning(segment)
    scale = rate * (window ** 2).sum()
    starts = range(0, len(values) - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        if detrend:
            steps = np.arange(segment)
            piece = piece - np.polyval(np.polyfit(steps, piece, 1), steps)
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * total / len(starts) / scale
    return np.fft.rfftfreq(segment, 1 / rate), density


# files

def write_values(path, candidate, worst, table, records, run):
    """The chosen values, which the layout generators and the benches read."""
    length_r1 = segment_length(candidate.r1 / SEGMENTS_R1, WIDTH_R1, table)
    length_r2 = segment_length(candidate.r2 / 2, WIDTH_R2, table)
    length_divider = segment_length(DIVIDER / 2, WIDTH_R2, table)
    gain = records["gain"]
    window = records["ci_window"]
    lines = [
        f"# Written by `{run['command']}` at commit {run['commit']}; edit the study, not this file.",
        "# Values of the modulator for 1.8 V and 20 MHz (doc/sizing.rst).",
        "",
        "[loop]",
        f"rin_ohm = {candidate.r1:.6g}",
        f"rfb_ohm = {candidate.rfb:.6g}",
        f"c1_f = {candidate.c1:.6g}",
        f"r2_ohm = {candidate.r2:.6g}",
        f"c2_f = {candidate.c2:.6g}",
        f"divider_ohm = {DIVIDER:.6g}",
        f"decoupling_f = {DECOUPLING:.6g}",
        "",
        "[drawn]",
        f"rin_rfb_width_um = {WIDTH_R1}",
        f"rin_rfb_segments = {SEGMENTS_R1}",
        f"rin_segment_length_um = {round(length_r1, 2)}",
        f"rfb_segment_length_um = {round(length_r1 * (1 + candidate.trim), 2)}",
        f"r2_width_um = {WIDTH_R2}",
        "r2_segments = 2",
        f"r2_segment_length_um = {round(length_r2, 2)}",
        f"divider_width_um = {WIDTH_R2}",
        "divider_segments = 2",
        f"divider_segment_length_um = {round(length_divider, 2)}",
        f"mim_unit_um = {geometry(table)['mim_w']}",
        f"c1_units = {max(1, round(candidate.c1 / geometry(table)['mim_unit_f']))}",
        f"c2_units = {max(1, round(candidate.c2 / geometry(table)['mim_unit_f']))}",
        f"decoupling_units = {max(1, round(DECOUPLING / geometry(table)['mim_unit_f']))}",
        "",
        "[sndr_bench]",
        f"warmup_words = {records['warmup_words']}",
        f"words = {SHORT_WORDS}",
        f"tone_bin = {SHORT_TONE_BIN}",
        "",
        "# The gain bench in CI reads its window from [gain_bench.ci] only. The long form's window,",
        "# which resolves the gain to the study's own limit, runs outside CI for the datasheet.",
        "[gain_bench.ci]",
        f"settle_periods = {window['settle_periods']}",
        f"window_periods = {window['window_periods']}",
        f"sinc3_ratio = {window['sinc3_ratio']}",
        f"resolution_pct = {window['resolution_pct']:.2f}",
        "",
        "[gain_bench.long_form]",
        f"settle_periods = {gain['settle_periods']}",
        f"window_periods = {gain['window_periods']}",
        f"sinc3_ratio = {gain['ratio']}",
        f"resolution_pct = {GAIN_RESOLUTION_PCT:.2f}",
        "",
        "[expected]",
        f"sndr_db_least = {worst['sndr_db']:.1f}",
        f"thd_dbc_most = {worst['thd_dbc']:.1f}",
        f"gain_budget_pct = {worst['gain_budget_pct']:.2f}",
        f"supply_ua_most = {worst['supply_ua']:.1f}",
        f"area_um2_estimate = {worst['area_um2']:.0f}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def read_values(path=VALUES):
    """The chosen values as written by the study. A missing file, table or key raises, and so does a
    gain window whose length is not that of its sinc3."""
    data = tomllib.loads(Path(path).read_text())
    window = ("settle_periods", "window_periods", "sinc3_ratio", "resolution_pct")
    needed = {("loop",): ("rin_ohm", "rfb_ohm", "c1_f", "r2_ohm", "c2_f", "divider_ohm", "decoupling_f"),
              ("sndr_bench",): ("warmup_words", "words", "tone_bin"),
              ("gain_bench", "ci"): window,
              ("gain_bench", "long_form"): window}
    for names, keys in needed.items():
        section = data
        for name in names:
            section = section.get(name, {}) if isinstance(section, dict) else {}
        for key in keys:
            if not isinstance(section, dict) or key not in section:
                raise ValueError(f"{path} lacks {'.'.join(names)}.{key}")

    # Keys left directly under [gain_bench] would be a window of neither kind.
    loose = [key for key, value in data["gain_bench"].items() if not isinstance(value, dict)]
    if loose:
        raise ValueError(f"{path} holds gain_bench.{loose[0]} outside the ci and long_form tables")
    for name in ("ci", "long_form"):
        table = data["gain_bench"][name]
        if table["window_periods"] != window_periods(table["sinc3_ratio"]):
            raise ValueError(f"{path}: gain_bench.{name} holds {table['window_periods']} periods for a sinc3 "
                             f"of {table['sinc3_ratio']}")
    return data


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return repr(round(float(value), 6)) if math.isfinite(value) else '"nan"'
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if value is None:
        return '"none"'
    raise TypeError(f"no TOML form for {value!r}")


def write_results(path, run, sections):
    lines = [f"# Written by `{run['command']}` at commit {run['commit']}; figures of doc/sizing.rst.", ""]
    for name, rows in sections.items():
        for row in rows if isinstance(rows, list) else [rows]:
            lines.append(f"[[{name}]]" if isinstance(rows, list) else f"[{name}]")
            for key, value in row.items():
                if isinstance(value, dict):
                    for inner, item in value.items():
                        lines.append(f"{key}_{inner} = {toml_value(item)}")
                else:
                    lines.append(f"{key} = {toml_value(value)}")
            lines.append("")
    Path(path).write_text("\n".join(lines))


# plots

def plots(folder, chosen, table, case_list, transfer, paper, sweep_tau):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stamp = {"Software": "poise_sigma.sizing.study"}

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(Path(folder) / name, dpi=90, metadata=stamp)
        plt.close(figure)
    tt = next(case for case in case_list if case.corner == "tt_27" and case.view == "ngspice")

    # NTF
    freqs, psd = transfer["density"]
    figure, axis = plt.subplots(figsize=(6.4, 4))
    inside = (freqs > 1e3) & (freqs < 2e6)
    axis.semilogx(freqs[inside], 10 * np.log10(psd[inside]), lw=0.6, label="numpy loop, tt_27")
    axis.semilogx(transfer["band_centres_hz"], transfer["noise_full_db"], "o-",
                  label=f"circuit NTF, k = {transfer['k']:.0f}")
    axis.semilogx(transfer["band_centres_hz"], transfer["noise_paper_db"], "s--", label="paper eq. 7")
    axis.axvline(BAND, color="grey", lw=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (dB V^2/Hz)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    save(figure, "ntf.png")

    # spectrum at the chosen values, long form
    loop = loop_at(chosen, tt, table)
    periods = (DROPPED_WORDS + LONG_WORDS) * sinc3.RATIO
    record = simulate(loop, periods, sine(0.5, LONG_TONE_BIN, LONG_WORDS), start="zero")
    words = np.array(sinc3.words(record.bits[0])[DROPPED_WORDS:], dtype=float) / sinc3.FULL_SCALE
    magnitude = np.abs(np.fft.rfft(words - words.mean())) / (LONG_WORDS / 2) / 0.5
    bins = np.arange(magnitude.size) * WORD_RATE / LONG_WORDS
    figure, axis = plt.subplots(figsize=(6.4, 4))
    axis.plot(bins[1:] / 1e3, 20 * np.log10(np.maximum(magnitude[1:], 1e-9)), "o-", ms=2, lw=0.6)
    axis.axvline(BAND / 1e3, color="grey", lw=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS (sinc3 words, 256)")
    axis.grid(True, lw=0.3)
    save(figure, "spectrum.png")

    # DC transfer and its error
    fractions = np.linspace(0.1, 0.9, 17)
    shown = [case for case in case_list if (case.corner, case.view) in
             (("tt_27", "ngspice"), ("ff_125", "card"), ("ss_m40", "card"))]
    loops = [loop_at(chosen, case, table) for case in shown for _ in fractions]
    inputs = [f * VDD for _ in shown for f in fractions]
    dc = simulate(loops, 20000, inputs, start="mid", averages_from=2000)
    density = dc.bits[:, 2000:].mean(axis=1).reshape(len(shown), -1)
    x_mean = dc.means["x"].reshape(len(shown), -1)
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for index, case in enumerate(shown):
        error = 100 * (density[index] * VDD - fractions * VDD) / VDD
        ratio = loops[index * len(fractions)].rfb / loops[index * len(fractions)].rin
        hand = 100 * ((ratio - 1) * (fractions - 0.5) * VDD - (1 + ratio) * (x_mean[index] - x_mean[index, 8])) / VDD
        line, = axis.plot(fractions * VDD, error - error[8], "o-", ms=3, label=f"{case.corner} ({case.view})")
        axis.plot(fractions * VDD, hand, "--", color=line.get_color(), lw=0.8)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("output error about mid-scale (% of VDD)")
    axis.set_title("dashed: by hand from the movement of X and the ratio of Rfb to Rin", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    save(figure, "dc_transfer.png")

    # SNDR against the time constants
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for tau2, points in sweep_tau.items():
        axis.semilogx([p[0] * 1e6 for p in points], [p[1] for p in points], "o-", label=f"R2C2 = {tau2 * 1e6:g} us")
    axis.set_xlabel("R1 C1 (us)")
    axis.set_ylabel("SNDR, long form, tt_27 (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    save(figure, "sndr_tau.png")

    # paper's ramp
    if paper is not None:
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
        times_ms = paper["times"] * 1e3
        top.plot(times_ms, paper["ngspice"], lw=0.8, label="ngspice")
        top.plot(times_ms, paper["numpy"], lw=0.8, ls="--", label="numpy loop")
        top.set_ylabel("filtered output (V)")
        top.legend(fontsize=8)
        bottom.plot(times_ms, 100 * (paper["numpy"] - paper["ngspice"]) / PAPER["vdd"], lw=0.8)
        bottom.set_ylabel("difference (% of VDD)")
        bottom.set_xlabel("time (ms)")
        for axis in (top, bottom):
            axis.grid(True, lw=0.3)
        save(figure, "paper_ramp.png")


def sndr_against_tau(table, case):
    """Long-form SNDR at one case over R1 C1 and R2 C2, with R1 = 200 kOhm and R2 = 1 MOhm held."""
    c1_values = (0.625e-12, 1.25e-12, 2.5e-12, 5e-12, 10e-12)
    c2_values = (5e-12, 10e-12, 20e-12)
    candidates = [Candidate(200e3, c1, 1e6, c2) for c2 in c2_values for c1 in c1_values]
    loops = [loop_at(candidate, case, table) for candidate in candidates]
    periods = (DROPPED_WORDS + LONG_WORDS) * sinc3.RATIO
    record = simulate(loops, periods, sine(0.5, LONG_TONE_BIN, LONG_WORDS), start="zero")
    found = {}
    for index, candidate in enumerate(candidates):
        figures = spectrum.analyse(sinc3.words(record.bits[index])[DROPPED_WORDS:], LONG_TONE_BIN,
                                   band_bins(LONG_WORDS), length=LONG_WORDS)
        found.setdefault(candidate.r2 * candidate.c2, []).append((candidate.r1 * candidate.c1, figures["sndr_db"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise_sigma.sizing.study", description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="where the results, the plots and the passives table go")
    parser.add_argument("--passives", help="a passives table measured before, in place of a new ngspice run "
                        f"into {PASSIVES.name}")
    parser.add_argument("--no-paper", action="store_true", help="leave out the ngspice run of the paper's loop")
    parser.add_argument("--values", default=str(VALUES), help="where the chosen values go")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = {"command": "python -m poise_sigma.sizing.study " + " ".join(argv if argv is not None else sys.argv[1:]),
           "commit": commit()}

    # passives at every corner, from ngspice
    rows, corner_names = limits()
    if args.passives:
        passives_path = Path(args.passives)
    else:
        from . import passives
        passives_path = PASSIVES
        passives.main([str(passives_path)])
    table = tomllib.loads(passives_path.read_text())
    case_list = cases(table, corner_names)

    # sweep and choice
    sweep = {}
    evaluated = {}
    slow = [case for case in case_list if case.corner == "ss_m40"]
    gain_cases = [case for case in case_list if case.corner in ("tt_27", "ss_m40", "ff_125")]
    for candidate in CANDIDATES:
        results = evaluate(candidate, case_list, table)
        evaluated[candidate.label] = results
        worst = budget(candidate, results, table, warmup(candidate, slow, table),
                       gain_record(candidate, gain_cases, table))
        sweep[candidate.label] = worst
        print(f"{candidate.label}: {worst['gain_budget_pct']:.2f} % gain, {worst['sndr_db']:.1f} dB, "
              f"settled after {worst['settle_words']} words, gain record {worst['gain_periods']} periods, "
              f"{worst['area_um2']:.0f} um2", flush=True)
    label = choose(sweep, rows)
    chosen = next(candidate for candidate in CANDIDATES if candidate.label == label)
    worst = sweep[label]

    # record lengths at the chosen values
    settling = warmup(chosen, slow, table)
    warmup_words = max(row["settle_words"] for row in settling) + 2
    chosen_errors = gain_errors(chosen, gain_cases, table)
    gain_lengths = record_lengths(chosen_errors)
    shortest = gain_periods(gain_lengths)
    if shortest is None:
        raise ValueError("no sinc3 window resolves the gain to 0.1 % within the settling searched")
    ratio = shortest[1]
    gain = dict(gain_lengths[ratio], ratio=ratio)
    window = ci_window(chosen_errors)
    window["gain_budget_pct"] = worst["gain_budget_pct"] + window["resolution_pct"]
    window["gain_margin_pct"] = rows["gain_error_pct"][2] - window["gain_budget_pct"]

    # the derivation against the loop, and the paper's loop against ngspice
    tt = next(case for case in case_list if case.corner == "tt_27" and case.view == "ngspice")
    transfer = transfer_check(loop_at(chosen, tt, table))
    paper_result = None
    if not args.no_paper:
        from . import paper
        ngspice_run = paper.run(ROOT / "build" / "sizing" / "paper")
        paper_result = compare_paper(ngspice_run, PAPER_DELAY)
        paper_result["ngspice_seconds"] = ngspice_run.seconds
        # the same comparison with the retimed loop's half-period delay, which it must tell apart
        paper_result["loop_pct_half_period"] = compare_paper(ngspice_run, 0.5)["loop_pct"]
        paper_result["noise"] = paper_noise(ngspice_run.bits, PAPER_DELAY)
    tau = sndr_against_tau(table, tt)
    plots(folder, chosen, table, case_list, transfer, paper_result, tau)

    # files
    records = {"warmup_words": warmup_words, "gain": gain, "ci_window": window}
    write_values(args.values, chosen, worst, table, records, run)
    sections = {
        "chosen": {"label": label, **{k: v for k, v in worst.items()}},
        "candidate": [dict(label=name, **figures) for name, figures in sweep.items()],
        "case": [dict(label=label, **row) for row in evaluated[label]],
        "warmup": settling,
        "gain_record": [dict(ratio=r, **row) for r, row in gain_lengths.items()],
        "ci_window": window,
        "transfer": {key: value for key, value in transfer.items() if key != "density"},
    }
    if paper_result is not None:
        sections["paper"] = {key: value for key, value in paper_result.items()
                             if key not in ("times", "ngspice", "numpy")}
    write_results(folder / "results.toml", run, sections)
    print(f"chosen: {label}; written {args.values} and {folder / 'results.toml'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
