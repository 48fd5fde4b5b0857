"""On-resistance of the retimer's feedback driver at one corner, from ngspice and by hand from the model card.

python benches/driver_resistance.py [CORNER [FOLDER]]; the hand figure is the channel of a long-channel
device with BSIM4's mobility (u0, ute, ua, ub) and the series resistance rdsw, from the bin's own parameters."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poise_sigma import ngspice  # noqa: E402
from poise_sigma.blocks import retimer  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDS = 0.01
PERMITTIVITY = 3.9 * 8.854e-12
NOMINAL_KELVIN = 300.15
PARAMETERS = ("u0", "ute", "ua", "ub", "toxe", "lint", "wint", "rdsw")


def deck(corner):
    lines = ["* feedback driver on-resistance", corner.header()]
    for name, size, gate, source, drain in (("N", retimer.DRIVE_N, "1.8", "0", VDS), ("P", retimer.DRIVE_P, "0", "1.8",
                                                                                      1.8 - VDS)):
        node = name.lower()
        lines += [f"VG{name} g{node} 0 {gate}", f"VS{name} s{node} 0 {source}", f"VD{name} d{node} 0 {drain}",
                  f"X{name} d{node} g{node} s{node} s{node} sky130_fd_pr__{size['model']} w={size['w']} l={size['l']}"]
    lines += [".control", "op", "let rn = abs(0.01 / i(VDN))", "let rp = abs(0.01 / i(VDP))", "print rn rp",
              "show m.xn.msky130_fd_pr__nfet_01v8 : vth", "show m.xp.msky130_fd_pr__pfet_01v8 : vth",
              f"showmod m.xn.msky130_fd_pr__nfet_01v8 : {' '.join(PARAMETERS)}",
              f"showmod m.xp.msky130_fd_pr__pfet_01v8 : {' '.join(PARAMETERS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def values(log, name, count):
    """The first `count` values printed for a parameter by show or showmod, in order."""
    found = [float(value) for value in re.findall(rf"^\s*{name}\s*=?\s+(\S+)\s*$", log, re.M)]
    if len(found) < count:
        raise RuntimeError(f"ngspice printed {len(found)} values of {name}, not {count}")
    return found[:count]


def by_hand(card, size, threshold, temperature):
    """Channel and series resistance of one finger from the bin's parameters, in Ohm."""
    mobility = card["u0"] * ((temperature + 273.15) / NOMINAL_KELVIN) ** card["ute"]
    drive = 1.8 - abs(threshold)
    field = (drive + 2 * abs(threshold)) / card["toxe"]
    mobility /= 1 + card["ua"] * field + card["ub"] * field ** 2
    width = size["w"] - 2 * card["wint"] * 1e6
    length = size["l"] - 2 * card["lint"] * 1e6
    channel = length / (mobility * PERMITTIVITY / card["toxe"] * width * drive)
    return channel + card["rdsw"] / width


def main(arguments):
    name = arguments[0] if arguments else "ss_m40"
    corners = {corner.name: corner for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml")}
    if name not in corners:
        print(f"corner {name!r} is not one of {', '.join(corners)}", file=sys.stderr)
        return 2
    corner = corners[name]
    log = ngspice.simulate(deck(corner), arguments[1] if len(arguments) > 1 else f"build/driver_resistance/{name}")
    simulated = {"N": values(log, "rn", 1)[0], "P": values(log, "rp", 1)[0]}
    thresholds = values(log, "vth", 2)
    cards = [{key: values(log, key, 2)[index] for key in PARAMETERS} for index in range(2)]
    for index, (kind, size) in enumerate((("N", retimer.DRIVE_N), ("P", retimer.DRIVE_P))):
        fingers = size["fingers"]
        hand = by_hand(cards[index], size, thresholds[index], corner.temperature) / fingers
        sim = simulated[kind] / fingers
        if not math.isfinite(hand) or hand <= 0:
            raise RuntimeError(f"the hand figure for the {kind}MOS is {hand}")
        print(f"{kind}MOS {fingers} x {size['w']}/{size['l']} um at {name}: ngspice {sim:.0f} Ohm, by hand "
              f"{hand:.0f} Ohm, {100 * sim / 200e3:.3f} % of 200 kOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
