"""The sizing study: values of the loop for 1.8 V and 20 MHz, chosen against the specification.

python -m poise_sigma.sizing.study FOLDER [--passives TABLE.toml] [--quick]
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


@dataclass(frozen=True)
class Candidate:
    r1: float
    c1: float
    r2: float
    c2: float

    @property
    def label(self):
        return (f"R1 {self.r1 / 1e3:g}k C1 {self.c1 * 1e12:g}p R2 {self.r2 / 1e6:g}M "
                f"C2 {self.c2 * 1e12:g}p")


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
    for name in corner_names:
        if name not in table:
            raise ValueError(f"the passives table has no corner {name}")
        row = table[name]
        try:
            resistance = float(row["r1_ratio"])
            capacitance = float(row["mim_ratio"])
            card = float(row["card_factor"])
            body = float(row["r1_body_f"])
            body_r2 = float(row["r2_body_f"]) / float(table["geometry"]["r2_l"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"the passives table's corner {name} lacks a figure: {error}") from None
        for value in (resistance, capacitance, card, body, body_r2):
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"the passives table's corner {name} holds {value}")
        found.append(Case(name, "ngspice", resistance, capacitance, body, body_r2))
        found.append(Case(name, "card", resistance * card, capacitance, body, body_r2))
    return found


def segment_length(resistance, width, table):
    """Length of one segment for a resistance, scaled from the default segment measured at tt_27."""
    geometry = table["geometry"]
    per_um = float(table["tt_27"]["r1_ohm"]) / (geometry["r1_segments"] * geometry["r1_l"])
    return resistance / per_um * width / geometry["r1_w"]


def loop_at(candidate, case, table, delay=DELAY, offset=0.0):
    """The candidate's loop at a case, with the kit's lumped body capacitances."""
    geometry = table["geometry"]
    length_r1 = segment_length(candidate.r1 / SEGMENTS_R1, WIDTH_R1, table)
    body_r1 = case.body * length_r1 / geometry["r1_l"] * SEGMENTS_R1
    length_r2 = segment_length(candidate.r2, WIDTH_R2, table)
    nominal = Loop(rin=candidate.r1, rfb=candidate.r1, c1=candidate.c1, r2=candidate.r2, c2=candidate.c2,
                   vdd=VDD, clock=CLOCK, delay=delay, offset=offset,
                   rin_body=body_r1, rfb_body=body_r1, r2_body=case.body_r2 * length_r2,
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
        gain_x = 1 - (1 + loop.rfb / loop.rin) * (x_mean[index, 3] - x_mean[index, 1]) / (inputs[3] - inputs[1])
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

    unit = float(table["geometry"]["mim_unit_f"])
    side = float(table["geometry"]["mim_w"])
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


def budget(candidate, results, table):
    """Worst figures over the cases and the gain budget: |systematic + driver| + 3 sigma."""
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
    }


def passes(worst, rows):
    """Whether the worst figures keep the margins under every binding row."""
    return (worst["sndr_db"] >= rows["sndr_db"][1] + MARGIN_SNDR_DB
            and worst["thd_dbc"] <= rows["thd_dbc"][2] - MARGIN_THD_DB
            and worst["gain_budget_pct"] <= rows["gain_error_pct"][2] - MARGIN_GAIN_PCT
            and worst["supply_ua"] <= rows["supply_current_ua"][2] - MARGIN_SUPPLY_UA
            and worst["area_um2"] <= rows["area_um2"][2] - MARGIN_AREA_UM2)


def choose(table_of_worst, rows):
    """The passing candidate of least gain budget, then least area."""
    passing = [(worst["gain_budget_pct"], worst["area_um2"], label) for label, worst in table_of_worst.items()
               if passes(worst, rows)]
    if not passing:
        raise ValueError("no candidate keeps its margins under every row")
    return min(passing)[2]


CANDIDATES = [Candidate(r1, c1, r2, c2) for r1, c1, r2, c2 in itertools.product(
    (200e3, 300e3), (1.25e-12, 2.5e-12, 5e-12), (1e6, 2e6), (5e-12, 10e-12))]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "poise_sigma", "benches"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")
