"""The clocked comparator of the modulator: a latch with long-L NMOS inputs and a NAND SR latch."""

import klayout.db as db

from .. import route, tech
from ..block import Block, composite
from ..primitives import mos
from ..route import Part
from ..shapes import dbox, nm

NAME = "comparator"
PORTS = ["INP", "INN", "CLK", "Q", "QB", "VDD", "VSS"]

# sizes
INPUT = dict(model="nfet_01v8", w=0.75, l=2, fingers=4)
LATCH = dict(model="pfet_01v8", w=0.42, l=0.15, fingers=4)
PRECHARGE = dict(model="pfet_01v8", w=0.42, l=0.15, fingers=1)
TAIL = dict(model="nfet_01v8", w=0.5, l=0.15, fingers=4)
BUFFER_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
BUFFER_P = dict(model="pfet_01v8", w=0.84, l=0.15, fingers=1)
GATE_N = dict(model="nfet_01v8", w=0.84, l=0.15, fingers=1)
GATE_P = dict(model="pfet_01v8", w=0.84, l=0.15, fingers=1)


def inverter(name, source, output):
    return route.inverter(name, source, output, BUFFER_N, BUFFER_P)


def nand(name, first, second, output, stack):
    """Two-input NAND; first drives the upper device of the NMOS stack."""
    return [Part(f"{name}_first_n", "device", GATE_N, dict(D=output, G=first, S=stack, B="VSS")),
            Part(f"{name}_second_n", "device", GATE_N, dict(D=stack, G=second, S="VSS", B="VSS")),
            Part(f"{name}_first_p", "device", GATE_P, dict(D=output, G=first, S="VDD", B="VDD")),
            Part(f"{name}_second_p", "device", GATE_P, dict(D=output, G=second, S="VDD", B="VDD"))]


# Each latch output drives two inverters in series before the SR latch, so that the
# SR latch's state never loads the two latch outputs unequally.
PARTS = [
    Part("input", "input_pair", INPUT, dict(DA="latch_p", DB="latch_n", GA="INP", GB="INN", S="tail", B="VSS")),
    Part("tail", "device", TAIL, dict(D="tail", G="CLK", S="VSS", B="VSS")),
    Part("latch", "cross_pair", LATCH, dict(DA="latch_p", DB="latch_n", S="VDD", B="VDD")),
    Part("precharge_p", "device", PRECHARGE, dict(D="latch_p", G="CLK", S="VDD", B="VDD")),
    Part("precharge_n", "device", PRECHARGE, dict(D="latch_n", G="CLK", S="VDD", B="VDD")),
    *inverter("sense_p", "latch_p", "sense_p"),
    *inverter("sense_n", "latch_n", "sense_n"),
    *inverter("drive_set", "sense_p", "set_n"),
    *inverter("drive_reset", "sense_n", "reset_n"),
    *nand("q", "set_n", "QB", "Q", "stack_q"),
    *nand("qb", "reset_n", "Q", "QB", "stack_qb"),
]

GENERATORS = {"device": mos.device, "input_pair": mos.input_pair, "cross_pair": mos.cross_pair}


def draw_parts(layout):
    return {part.name: GENERATORS[part.kind](layout, **part.parameters) for part in PARTS}


def schematic(blocks):
    """The comparator's subcircuit over the primitives' own subcircuits."""
    return composite(NAME, PORTS, [(part.name, blocks[part.name], part.nets) for part in PARTS])


# Layout

# The clock and the decision leave upwards, away from the loop's filter below. QB drives nothing outside.
EXITS = {"INP": "down", "INN": "down", "VDD": "down", "VSS": "down", "CLK": "up", "Q": "up"}


def comparator(layout=None):
    """Draw the comparator and write its subcircuit: a Block with ports INP INN CLK Q QB VDD VSS, those of
    EXITS brought out beyond the substrate ring on met4."""
    route.check_names(PARTS, NAME)
    layout = layout or db.Layout()
    layout.dbu = 0.001
    blocks = draw_parts(layout)

    # The latch sits over the input pair's stacks, to keep the two latch nodes short.
    def start(n_placed):
        return n_placed[0][1] + nm(blocks["input"].cell.dbbox().right) - nm(blocks["latch"].cell.dbbox().width())

    top, pads = route.two_rows(layout, NAME, PORTS, PARTS, blocks, start, EXITS)
    return Block(NAME, top, list(PORTS), schematic(blocks), {port: [dbox(box)] for port, box in pads.items()},
                 layers={port: tech.MET4 for port in pads}, layout=layout)
