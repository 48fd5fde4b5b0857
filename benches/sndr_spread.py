"""How far correct loops fall from the sndr bench's 16-run spread: the statistics behind its two gap rows.

    python3 benches/sndr_spread.py [NETLIST] [--corners NAME ...] [--draws N] [--seed S] [--folder DIR]

At each corner the numpy loop takes R and C of the extracted modulator as ngspice measures them there (the
post script's own code). The post script's 16 runs give the floor and the median noise above the band; N more
runs of the same loop, trip point drawn from -20 to +1 mV and start phase from 0 to 360 degrees, stand for correct
loops, and the script prints how far their SNDR falls below that floor and how far their noise lies from that
median.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.sizing import study  # noqa: E402

import sndr_post  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "modulator.spice"
CORNERS = ("tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125")
TRIP_RANGE_MV = (min(study.OFFSETS_MV), max(study.OFFSETS_MV))


def draws(loop, shape, count, rng):
    """Figures of `count` runs of the loop with trip point and start phase drawn."""
    offsets = rng.uniform(*TRIP_RANGE_MV, count)
    phases = rng.uniform(0, 2 * np.pi, count)
    loops = [dataclasses.replace(loop, offset=offset / 1000) for offset in offsets]
    return sndr_post.model_runs(loops, shape, phases)


def corner_statistics(name, netlist, folder, count, rng):
    shape = sndr_post.form("short")
    loops, _ = sndr_post.measured_loops(netlist, sndr_post.corner_of(name), Path(folder) / name)
    spread = sndr_post.model_runs(loops, shape)
    others = draws(loops[0], shape, count, rng)
    model_gap = np.array([sndr_post.gaps(found, spread)["model_gap_db"] for found in others])
    noise_gap = np.array([sndr_post.gaps(found, spread)["noise_gap_db"] for found in others])
    return {"corner": name,
            "spread_sndr_db": (min(run["sndr_db"] for run in spread), max(run["sndr_db"] for run in spread)),
            "draw_sndr_db": (min(found["sndr_db"] for found in others), max(found["sndr_db"] for found in others)),
            "below_floor_pct": 100 * float(np.mean(model_gap > 0)), "model_gap_most_db": float(model_gap.max()),
            "noise_gap_db": (float(noise_gap.min()), float(noise_gap.max())),
            "settle_words_most": max(found["settle_words"] for found in others)}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--draws", type=int, default=256)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sndr_spread")
    options = parser.parse_args(arguments)
    rng = np.random.default_rng(options.seed)
    print("corner  spread SNDR (dB)  drawn SNDR (dB)  below floor  most below floor (dB)  noise gap (dB)  "
          "settle_words")
    worst_gap, worst_noise = -math.inf, -math.inf
    try:
        for name in options.corners:
            found = corner_statistics(name, options.netlist, options.folder, options.draws, rng)
            worst_gap = max(worst_gap, found["model_gap_most_db"])
            worst_noise = max(worst_noise, found["noise_gap_db"][1])
            print(f"{name:7s} {found['spread_sndr_db'][0]:5.1f} to {found['spread_sndr_db'][1]:5.1f}    "
                  f"{found['draw_sndr_db'][0]:5.1f} to {found['draw_sndr_db'][1]:5.1f}   "
                  f"{found['below_floor_pct']:5.1f} %      {found['model_gap_most_db']:5.2f}                  "
                  f"{found['noise_gap_db'][0]:+5.2f} to {found['noise_gap_db'][1]:+5.2f}   "
                  f"{found['settle_words_most']}")
    except (sndr_post.PostError, ngspice.SimulationError) as error:
        print(f"sndr_spread: {error}", file=sys.stderr)
        return 1
    print(f"model_gap_db of the draws at most {worst_gap:.2f} dB; noise_gap_db at most {worst_noise:+.2f} dB "
          f"({options.draws} draws at each of {len(options.corners)} corners, seed {options.seed})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
