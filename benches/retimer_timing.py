"""The retimer's schematic alone at every corner: delay and spread from the falling clock edge to FEEDBACK, and
the held node's drift while CLK is high. python benches/retimer_timing.py [FOLDER [NETLIST]]"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from poise_sigma import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "retimer.spice"
PERIOD_NS = 50
RISE_NS = 25
# the decision after each rising edge, 3 ns after it, as the comparator's SR latch gives it
DECISIONS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1]


def deck(corner, netlist=NETLIST):
    steps = ["0 0"]
    for index, bit in enumerate(DECISIONS):
        at = RISE_NS + index * PERIOD_NS + 3
        before = DECISIONS[index - 1] if index else 0
        steps += [f"{at}n {1.8 * before}", f"{at + 0.2}n {1.8 * bit}"]
    stop = RISE_NS + len(DECISIONS) * PERIOD_NS
    return "\n".join([
        "* retimer timing", corner.header(), f".include {Path(netlist).resolve()}",
        "VDD vdd 0 1.8", "VSS vss 0 0",
        f"VCLK clk 0 PULSE(0 1.8 {RISE_NS}n 100p 100p 24.9n {PERIOD_NS}n)",
        f"VDECISION decision 0 PWL({' '.join(steps)})",
        "XDUT decision clk feedback dout vdd vss retimer",
        "* Rfb to the loop's mid-rail and its body capacitance, and the decimator's input",
        "RFB feedback middle 200k", "VMIDDLE middle 0 0.9", "CFB feedback 0 0.15p", "CDOUT dout 0 10f",
        ".option trtol=1",
        ".control", f"tran 20p {stop}n 0 50p", "wrdata retimer.txt v(clk) v(feedback) v(xdut.held)", ".endc", ".end", ""])


def measure(record):
    """(least delay, greatest delay, spread, drift) in ns and V from the written record."""
    data = np.loadtxt(record)
    time, clock, feedback, held = data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5]
    delays, drift = [], 0.0
    for index in range(1, len(DECISIONS)):
        fall = RISE_NS + index * PERIOD_NS - PERIOD_NS / 2
        late = fall + PERIOD_NS / 2
        window = (time > fall) & (time < late)
        level = feedback[window] - 0.9
        crossing = np.nonzero(np.diff(np.sign(level)))[0]
        expected = 1 if index > 1 and DECISIONS[index - 1] != DECISIONS[index - 2] else 0
        if index > 1 and len(crossing) != expected:
            raise RuntimeError(f"FEEDBACK crosses mid-rail {len(crossing)} times after the edge at {fall} ns, "
                               f"not {expected}")
        if len(crossing):
            k = np.nonzero(window)[0][crossing[0]]
            part = level[crossing[0]] / (level[crossing[0]] - level[crossing[0] + 1])
            delays.append(time[k] + part * (time[k + 1] - time[k]) - fall)
        hold = (time > fall - PERIOD_NS / 2 + 1) & (time < fall - 0.1)
        drift = max(drift, float(np.ptp(held[hold])))
    if len(delays) < 2:
        raise RuntimeError("fewer than two feedback edges")
    return min(delays), max(delays), max(delays) - min(delays), drift


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/retimer_timing")
    netlist = Path(arguments[1]) if len(arguments) > 1 else NETLIST
    if not netlist.is_file():
        print(f"{netlist} is missing; run make first", file=sys.stderr)
        return 1
    for corner in ngspice.corners(ROOT / "signoff" / "modulator.limits.toml"):
        run = folder / corner.name
        ngspice.simulate(deck(corner, netlist), run)
        least, most, spread, drift = measure(run / "retimer.txt")
        print(f"{corner.name}: delay {least:.3f} to {most:.3f} ns, spread {spread:.3f} ns, held drift {drift:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
