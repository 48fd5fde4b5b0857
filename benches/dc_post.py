"""Post script of the gain and linearity benches: filtered DC levels from the records of DOUT at each input.

    python3 benches/dc_post.py gain|linearity [--folder DIR]

Each record dc_record_K.txt (time, CLK, DOUT, VIN, VDD) is one transient from X, Y and VCM at VDD/2 at one DC
input. The bit at each rising edge of CLK is the decimator's; the first is dropped, then the settling periods,
and the rest must be the CI window of the values file. Prints gain, gain_error_pct and offset_mv, or inl_pct."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import dc  # noqa: E402

COLUMNS = ("v(clk)", "v(dout)", "v(vin)", "v(vdd)")
INPUTS = {"gain": dc.GAIN_INPUTS, "linearity": dc.LINEARITY_INPUTS}
# VIN and VDD are DC sources; a record whose input wanders this far was not the bench's.
STEADY_V = 1e-3


class PostError(RuntimeError):
    pass


def record_path(folder, index):
    return Path(folder) / f"dc_record_{index}.txt"


def read(path, settle, ratio):
    """(input in V, VDD in V, filtered density) of one record."""
    try:
        time, clk, dout, vin, vdd = ngspice.read_vectors(path, COLUMNS)
    except ngspice.SimulationError as error:
        raise PostError(str(error)) from None
    for name, column in (("VIN", vin), ("VDD", vdd)):
        if np.ptp(column) > STEADY_V:
            raise PostError(f"{path}: {name} moves by {1e3 * np.ptp(column):.3g} mV, so it is not a DC input")
    supply = float(np.mean(vdd))
    if supply <= 0:
        raise PostError(f"{path}: VDD is {supply:g} V")
    try:
        bits = ngspice.rising_edge_bits(time, clk, dout, supply)
        return float(np.mean(vin)), supply, dc.density(bits, settle, ratio)
    except (ngspice.SimulationError, dc.FigureError) as error:
        raise PostError(f"{path}: {error}") from None


def measure(kind, folder):
    """Lines 'name = value' of the bench's figures from the records in the folder."""
    if kind not in INPUTS:
        raise PostError(f"kind {kind!r} is not one of {', '.join(INPUTS)}")
    settle, ratio = dc.window("ci")
    fractions = INPUTS[kind]
    rows = [read(record_path(folder, index), settle, ratio) for index in range(1, len(fractions) + 1)]
    expected = {record_path(folder, index).name for index in range(1, len(fractions) + 1)}
    extra = sorted(path.name for path in Path(folder).glob("dc_record_*.txt") if path.name not in expected)
    if extra:
        raise PostError(f"{', '.join(extra)} in {folder} are more records than the {len(fractions)} inputs of the "
                        f"{kind} bench")
    inputs = np.array([row[0] for row in rows])
    supplies = np.array([row[1] for row in rows])
    if np.ptp(supplies) > STEADY_V:
        raise PostError(f"the records hold VDD from {supplies.min():.4f} to {supplies.max():.4f} V")
    supply = float(np.mean(supplies))
    densities = np.array([row[2] for row in rows])
    for index, (fraction, value) in enumerate(zip(fractions, inputs), start=1):
        if abs(value - fraction * supply) > STEADY_V:
            raise PostError(f"record {index} holds VIN = {value:.4f} V, not {100 * fraction:g} % of "
                            f"VDD = {fraction * supply:.4f} V")

    lines = [f"density_{index} = {value:.6f}" for index, value in enumerate(densities, start=1)]
    try:
        if kind == "gain":
            found = dc.gain_figures(inputs, densities, supply)
            lines += [f"gain = {found['gain']:.6f}", f"gain_error_pct = {found['gain_error_pct']:.4f}",
                      f"offset_mv = {found['offset_mv']:.3f}"]
        else:
            lines.append(f"inl_pct = {dc.inl_pct(inputs, densities, supply):.4f}")
    except dc.FigureError as error:
        raise PostError(str(error)) from None
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=sorted(INPUTS))
    parser.add_argument("--folder", help="the run's folder; signoff's SIGNOFF_DIR when not given")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dc_post: no --folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        lines = measure(options.kind, folder)
    except (PostError, ValueError, OSError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
