"""The kit's xhigh_po resistors, their body capacitance and the MiM unit at the corners, as ngspice gives them."""

import argparse
import ast
import concurrent.futures
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from poise_sigma import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sizing" / "passives.sp"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
CONTINUOUS = "sky130A/libs.tech/combined/continuous"
DEVICE = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
REFERENCE = "tt_27"
WORKERS = 3


class Resistor(NamedTuple):
    w: float
    l: float
    segments: int


class Mim(NamedTuple):
    w: float
    l: float


# R2 is a placeholder until the sizing sets it.
RESISTORS = {"rin_rfb": Resistor(5.73, 286.5, 2), "r2": Resistor(0.69, 345.0, 1)}
MIM = Mim(17.5, 17.5)


# one corner in ngspice

def devices(resistors, mim):
    """The include that the deck expects: resistor k between high_k and low_k with its sources, and the MiM size."""
    lines = []
    for k, (name, resistor) in enumerate(resistors.items(), start=1):
        lines += [f"* {name}: {resistor.segments} segments of {resistor.w:g} x {resistor.l:g} um",
                  f"VHIGH_{k} high_{k} 0 dc {{common+across/2}} ac 1",
                  f"VLOW_{k} low_{k} 0 dc {{common-across/2}} ac 1"]
        nodes = [f"high_{k}"] + [f"middle_{k}_{j}" for j in range(1, resistor.segments)] + [f"low_{k}"]
        lines += [f"XR{k}_{j} {nodes[j - 1]} {nodes[j]} 0 {DEVICE} w={resistor.w:g} l={resistor.l:g}"
                  for j in range(1, resistor.segments + 1)]
    lines += [f".csparam resistors={len(resistors)}", f".param mim_w={mim.w:g} mim_l={mim.l:g}"]
    return "\n".join(lines) + "\n"


def check(resistors, mim):
    for name, resistor in resistors.items():
        if not (resistor.w > 0 and resistor.l > 0):
            raise ValueError(f"{name}: w and l must be positive, not {resistor.w} and {resistor.l}")
        if not isinstance(resistor.segments, int) or resistor.segments < 1:
            raise ValueError(f"{name}: segments must be a whole number of at least 1, not {resistor.segments!r}")
    if not (mim.w > 0 and mim.l > 0):
        raise ValueError(f"MiM: w and l must be positive, not {mim.w} and {mim.l}")


def measure(corner, resistors, mim, folder, timeout=120):
    """Each resistor's resistance and body capacitance, and the MiM unit's capacitance, at one corner."""
    resistors = {name: Resistor(*geometry) for name, geometry in resistors.items()}
    mim = Mim(*mim)
    check(resistors, mim)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(devices(resistors, mim))
    title, body = DECK.read_text().split("\n", 1)
    log = ngspice.simulate(f"{title}\n{corner.header()}{body}", folder, timeout)
    return parse(log, list(resistors), mim)


def parse(log, names, mim):
    """{resistors: {name: resistance_ohm, body_ff}, mim_ff, mim_ff_per_um2, ngspice_seconds} from the deck's log."""
    found = ngspice.figures(log)
    for key, count in (("resistance_ohm", len(names)), ("body_ff", len(names)), ("mim_ff", 1)):
        values = found.get(key, [])
        if len(values) != count or not all(math.isfinite(value) and value > 0 for value in values):
            raise ngspice.SimulationError(f"the deck printed {key} = {values}, not {count} positive values")
    elapsed, _ = ngspice.usage(log)
    resistors = {name: {"resistance_ohm": resistance, "body_ff": body}
                 for name, resistance, body in zip(names, found["resistance_ohm"], found["body_ff"])}
    return {"resistors": resistors, "mim_ff": found["mim_ff"][0], "mim_ff_per_um2": found["mim_ff"][0] / (mim.w * mim.l),
            "ngspice_seconds": elapsed}


# the model card's temperature coefficients

OPERATIONS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b}


def arithmetic(expression, names):
    """A number, or sums and products of numbers and the given names, in the kit's braces or without."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"cannot evaluate {expression!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot evaluate {expression!r}") from None
    return value(tree.body)


def corner_value(text, name):
    """A .param of the kit's corner files: its nominal plus its corner term, with the Monte Carlo term off."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(.*)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the file sets {name} {len(found)} times")
    match = re.fullmatch(r"\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*"
                         r"A?GAUSS\([^)]*\)", found[0].strip())
    if match is None:
        raise ValueError(f"{name} = {found[0].strip()} is not a nominal and a corner term")
    return float(match.group(1)) + float(match.group(2))


def body_card(text):
    """{tc1, tc2, tnom} of the model that the xhigh_po body element uses."""
    text = re.sub(r"\n\s*\+", " ", text)
    block = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends", text, re.M | re.S)
    if block is None:
        raise ValueError(f"no subcircuit {DEVICE}")
    element = re.search(r"^rbody\s+\S+\s+\S+\s+(\w+)\s", block.group(0), re.M)
    if element is None:
        raise ValueError(f"{DEVICE} has no element rbody")
    card = re.search(rf"^\.model\s+{element.group(1)}\s+r\s+(.*)$", block.group(0), re.M)
    if card is None:
        raise ValueError(f"{DEVICE} has no model {element.group(1)}")
    terms = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card.group(1)))
    missing = {"tc1", "tc2", "tnom"} - set(terms)
    if missing:
        raise ValueError(f"model {element.group(1)} has no {', '.join(sorted(missing))}")
    return terms


def card_factor(corner):
    """The body's 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 at the corner's sheet resistance and temperature."""
    folder = ngspice.kit_root() / CONTINUOUS
    sheet = corner_value((folder / f"parameters_res_{corner.res or 'nom'}.spice").read_text(), SHEET)
    card = body_card((folder / "models_resistors.spice").read_text())
    tc1, tc2, tnom = (arithmetic(card[key], {SHEET: sheet}) for key in ("tc1", "tc2", "tnom"))
    step = corner.temperature - tnom
    return 1 + tc1 * step + tc2 * step ** 2


# the nine corners

def ratios(results, reference=REFERENCE):
    """{corner: {resistor: its resistance over the reference corner's}}."""
    if reference not in results:
        raise ValueError(f"no {reference} among the corners")
    base = results[reference]["resistors"]
    return {name: {resistor: found["resistance_ohm"] / base[resistor]["resistance_ohm"]
                   for resistor, found in result["resistors"].items()}
            for name, result in results.items()}


def extremes(values):
    """(least, its corner, greatest, its corner) of {corner: value}."""
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return values[least], least, values[greatest], greatest


def measure_all(corners, resistors, mim, folder, workers=WORKERS):
    """{corner name: measure(...) with card_factor added}, three runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {corner.name: pool.submit(measure, corner, resistors, mim, Path(folder) / corner.name)
                   for corner in corners}
        results = {name: future.result() for name, future in futures.items()}
    for corner in corners:
        results[corner.name]["card_factor"] = card_factor(corner)
    return results


def table(corners, results, resistors, mim):
    """The TOML text of the nine-corner table."""
    relative = ratios(results)
    lines = ["# Generated by python -m poise_sigma.sizing.passives; do not edit.",
             "# xhigh_po at 0.9 V common mode with 10 mV across, its body to the substrate and the MiM unit by AC",
             "# at 1 kHz, in ngspice under each corner's header. card_factor is the body's model-card temperature",
             "# factor, which ngspice does not apply, so silicon is resistance_ohm times card_factor.", ""]
    for name, resistor in resistors.items():
        lines += [f"[geometry.{name}]", f"w_um = {resistor.w!r}", f"l_um = {resistor.l!r}",
                  f"segments = {resistor.segments}", ""]
    lines += ["[geometry.mim]", f"w_um = {mim.w!r}", f"l_um = {mim.l!r}", ""]
    for corner in corners:
        result = results[corner.name]
        lines += [f"[corner.{corner.name}]", f'process = "{corner.process}"', f"temperature_c = {corner.temperature!r}"]
        lines += [f'{part} = "{getattr(corner, part)}"' for part in ("res", "cap") if getattr(corner, part)]
        lines += [f"card_factor = {result['card_factor']!r}", f"mim_ff = {result['mim_ff']!r}",
                  f"mim_ff_per_um2 = {result['mim_ff_per_um2']!r}", f"ngspice_seconds = {result['ngspice_seconds']!r}",
                  ""]
        for name, found in result["resistors"].items():
            lines += [f"[corner.{corner.name}.{name}]", f"resistance_ohm = {found['resistance_ohm']!r}",
                      f"ratio_to_{REFERENCE} = {relative[corner.name][name]!r}", f"body_ff = {found['body_ff']!r}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise_sigma.sizing.passives",
                                     description="Measure the default resistors and MiM unit at every corner.")
    parser.add_argument("out", type=Path, help="the TOML table to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the limits file whose corners to run")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sizing" / "passives",
                        help="where each corner's run folder goes")
    arguments = parser.parse_args(argv)

    corners = ngspice.corners(arguments.limits)
    results = measure_all(corners, RESISTORS, MIM, arguments.folder)
    arguments.out.write_text(table(corners, results, RESISTORS, MIM))

    relative = ratios(results)
    for name in RESISTORS:
        least, low, greatest, high = extremes({corner: relative[corner][name] for corner in results})
        print(f"{name}: {least:.4f} ({low}) to {greatest:.4f} ({high}) of {REFERENCE} in ngspice")
        least, low, greatest, high = extremes({corner: relative[corner][name] * results[corner]["card_factor"]
                                               for corner in results})
        print(f"{name}: {least:.4f} ({low}) to {greatest:.4f} ({high}) with the card factor")
    least, low, greatest, high = extremes({corner: results[corner]["mim_ff_per_um2"] for corner in results})
    print(f"mim: {least:.4f} ({low}) to {greatest:.4f} ({high}) fF/um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
