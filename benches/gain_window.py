"""The gain bench's CI window on the extracted loop: its gain at every start against a long run's gain.

    python benches/gain_window.py NETLIST CORNER FOLDER [--periods 3000] [--reuse]

Runs benches/gain.sp at its own settings for as many periods as asked, then takes the CI window (a sinc3 of
the values file's ratio) at every start and compares its gain with the gain of the longest sinc3 window that
the record holds, which resolves the gain far more finely. Exits 1 when the error at the bench's own start or
at any later start in the first half of the record exceeds the window's resolution in the values file."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settings_check  # noqa: E402
from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import dc, sinc3  # noqa: E402

PERIOD = 50e-9
FIRST_EDGE = 35e-9
AFTER_LAST_EDGE = 10e-9


class WindowError(RuntimeError):
    pass


def long_deck(text, periods):
    """The gain deck run for `periods` rising edges after the dropped first one."""
    stops = re.findall(r"(?m)^set stop = \S+$", text)
    if len(stops) != 1:
        raise WindowError(f"the gain deck must set its stop time once, not {len(stops)} times")
    stop = FIRST_EDGE + periods * PERIOD + AFTER_LAST_EDGE
    return text.replace(stops[0], f"set stop = {stop * 1e6:.6f}u")


def sliding(bits, ratio):
    """Sinc3-weighted density of the window at every start."""
    weights = sinc3.weights(ratio)
    if len(bits) < weights.size:
        raise WindowError(f"{len(bits)} bits hold no window of {weights.size}")
    return np.convolve(np.asarray(bits, dtype=float), weights[::-1], mode="valid")


def errors(low_bits, high_bits, low_input, high_input, vdd, ratio):
    """(gain error in percent at every start against the long gain, the long gain, its window in periods)."""
    if len(low_bits) != len(high_bits):
        raise WindowError(f"the two records hold {len(low_bits)} and {len(high_bits)} bits")
    long_ratio = (len(low_bits) + 2) // 3
    if long_ratio < 2 * ratio:
        raise WindowError(f"a record of {len(low_bits)} bits is too short for a long window of twice the "
                          f"sinc3 of {ratio}")
    long_density = [float(np.dot(sinc3.weights(long_ratio), bits[-(3 * long_ratio - 2):]))
                    for bits in (low_bits, high_bits)]
    long_gain = dc.gain_figures((low_input, high_input), long_density, vdd)["gain"]
    window = sliding(high_bits, ratio) - sliding(low_bits, ratio)
    gains = window * vdd / (high_input - low_input)
    return 100 * np.abs(gains - long_gain), long_gain, 3 * long_ratio - 2


def judge(error, resolution):
    """Lines of the report and whether the window holds: the error at the bench's start, the worst over the
    first half's starts and the start after which it stays within the resolution."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 2 or not np.all(np.isfinite(error)):
        raise WindowError("the errors are not a row of two or more finite numbers")
    half = error[:error.size // 2 + 1]
    worst = int(np.argmax(half))
    beyond = np.flatnonzero(half > resolution)
    lines = [f"error at the bench's start: {error[0]:.4f} %",
             f"worst over the first {half.size} starts: {half[worst]:.4f} % at start {worst}",
             f"starts beyond {resolution:g} %: {beyond.size} of {half.size}"]
    return lines, bool(beyond.size == 0)


def run(netlist, corner, folder, periods, reuse=False):
    folder = Path(folder)
    text = long_deck(settings_check.deck(ROOT / "benches" / "gain.sp", netlist, corner, "bench"), periods)
    log = settings_check.finished(text, folder) if reuse else None
    if log is None:
        log = ngspice.simulate(text, folder, timeout=settings_check.TIMEOUT_S)
    post = settings_check.script("dc_post")
    records = []
    for index in (1, 2):
        time, clk, dout, vin, vdd = ngspice.read_vectors(post.record_path(folder, index), post.COLUMNS)
        supply = float(np.mean(vdd))
        bits = ngspice.rising_edge_bits(time, clk, dout, supply)
        if bits.size != periods + 1:
            raise WindowError(f"record {index} holds {bits.size} decisions, not {periods + 1}")
        records.append((bits[1:], float(np.mean(vin)), supply))
    return records, log


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("corner", choices=sorted(settings_check.CORNERS))
    parser.add_argument("folder", help="run folder of its own")
    parser.add_argument("--periods", type=int, default=3000)
    parser.add_argument("--reuse", action="store_true", help="read a finished run of the same deck again")
    options = parser.parse_args(arguments)
    try:
        resolution = dc.resolution("ci")
        _, ratio = dc.window("ci")
        records, log = run(options.netlist, options.corner, options.folder, options.periods, options.reuse)
        (low, low_input, vdd), (high, high_input, _) = records
        error, long_gain, long_periods = errors(low, high, low_input, high_input, vdd, ratio)
        lines, holds = judge(error, resolution)
    except (WindowError, settings_check.CheckError, ngspice.SimulationError, dc.FigureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    elapsed, _ = ngspice.usage(log)
    print(f"gain window at {options.corner} on {options.netlist}: {options.periods} periods per input, "
          f"sinc3 of {ratio}")
    print(f"long gain {long_gain:.6f} (error {100 * (long_gain - 1):+.4f} %) from a sinc3 window of "
          f"{long_periods} periods")
    print("\n".join(lines))
    print(f"elapsed_s = {elapsed:.1f}")
    print("WINDOW HOLDS" if holds else "WINDOW DOES NOT HOLD: the bench needs settling periods")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
