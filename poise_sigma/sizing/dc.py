"""DC figures of the modulator from its bitstream: filtered levels, gain error, offset and linearity.

The gain and linearity benches' post script reads these from the decisions at each rising edge of CLK; the
sizing study's numpy loop gives the same figures from its own bits."""

import math
import tomllib
from pathlib import Path

import numpy as np

from . import sinc3

VALUES = Path(__file__).resolve().parent / "values.toml"
# inputs of the gain bench, as fractions of VDD
GAIN_INPUTS = (0.25, 0.75)
# inputs of the linearity bench, as the sizing study's
LINEARITY_INPUTS = (0.10, 0.25, 0.50, 0.75, 0.90)


class FigureError(ValueError):
    pass


def window(form="ci", path=VALUES):
    """(settling periods, sinc3 ratio) of the gain bench's window in the values file: 'ci' or 'long_form'."""
    table = tomllib.loads(Path(path).read_text())
    try:
        entry = table["gain_bench"][form]
        settle, ratio, periods = entry["settle_periods"], entry["sinc3_ratio"], entry["window_periods"]
    except KeyError as error:
        raise FigureError(f"{path} has no gain_bench.{form} entry {error}") from None
    ratio = sinc3.check_ratio(ratio)
    if periods != 3 * ratio - 2:
        raise FigureError(f"{path}: a sinc3 of {ratio} spans {3 * ratio - 2} periods, not {periods}")
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 0:
        raise FigureError(f"{path}: settle_periods = {settle!r} is not a whole number of periods")
    return settle, ratio


def resolution(form="ci", path=VALUES):
    """The gain in percent to which the values file's window resolves it."""
    table = tomllib.loads(Path(path).read_text())
    try:
        value = table["gain_bench"][form]["resolution_pct"]
    except KeyError as error:
        raise FigureError(f"{path} has no gain_bench.{form} entry {error}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise FigureError(f"{path}: resolution_pct = {value!r} is not a percentage above zero")
    return float(value)


def density(bits, settle, ratio):
    """Sinc3-weighted density of one record: the first bit, taken before any decision reached DOUT, and the
    settling periods are dropped, and the rest must be one whole window."""
    bits = sinc3.check_bits(bits)
    expected = 1 + settle + 3 * ratio - 2
    if len(bits) != expected:
        raise FigureError(f"the record holds {len(bits)} decisions, not {expected} (1 dropped, {settle} settling, "
                          f"a window of {3 * ratio - 2})")
    # The kernel is symmetric, so its order against the bits does not matter.
    return float(np.dot(sinc3.weights(ratio), bits[1 + settle:]))


def checked(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise FigureError(f"the {name} are not a row of finite numbers")
    return values


def gain_figures(inputs, densities, vdd):
    """Gain from two inputs (V) and their filtered densities: gain, gain_error_pct (|gain - 1| in percent) and
    offset_mv (the line's output at VDD/2 less VDD/2, referred to VIN)."""
    inputs, densities = checked(inputs, "inputs"), checked(densities, "densities")
    if inputs.size != 2 or densities.size != 2:
        raise FigureError(f"the gain needs two inputs and two densities, not {inputs.size} and {densities.size}")
    if not vdd > 0 or not math.isfinite(vdd):
        raise FigureError(f"VDD is {vdd!r}")
    if abs(inputs[1] - inputs[0]) < 0.1 * vdd:
        raise FigureError(f"inputs of {inputs[0]:.4g} and {inputs[1]:.4g} V are too close for a gain")
    levels = densities * vdd
    gain = (levels[1] - levels[0]) / (inputs[1] - inputs[0])
    if gain == 0:
        raise FigureError("the two inputs give one level, so the loop has no gain")
    middle = levels[0] + gain * (vdd / 2 - inputs[0])
    return {"gain": float(gain), "gain_error_pct": float(100 * abs(gain - 1)),
            "offset_mv": float(1e3 * (middle - vdd / 2) / gain)}


def inl_pct(inputs, densities, vdd):
    """Largest distance of the filtered levels from their least-squares line, in percent of VDD."""
    inputs, densities = checked(inputs, "inputs"), checked(densities, "densities")
    if inputs.size != densities.size or inputs.size < 3:
        raise FigureError(f"the linearity needs three inputs or more and one density each, not {inputs.size} "
                          f"and {densities.size}")
    if not vdd > 0 or not math.isfinite(vdd):
        raise FigureError(f"VDD is {vdd!r}")
    if np.ptp(inputs) < 0.1 * vdd:
        raise FigureError(f"inputs from {inputs.min():.4g} to {inputs.max():.4g} V are too close for a line")
    levels = densities * vdd
    slope, intercept = np.polyfit(inputs, levels, 1)
    return float(100 * np.max(np.abs(levels - (slope * inputs + intercept))) / vdd)
