"""The retiming flip-flop's slave latch, the feedback driver and the DOUT buffer."""

import klayout.db as db

from .. import route, tech
from ..block import Block, composite
from ..primitives import mos
from ..route import Part, inverter
from ..shapes import dbox

NAME = "retimer"
PORTS = ["DECISION", "CLK", "FEEDBACK", "DOUT", "VDD", "VSS"]

# sizes
CLOCK_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
CLOCK_P = dict(model="pfet_01v8", w=0.84, l=0.15, fingers=1)
DATA_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
DATA_P = dict(model="pfet_01v8", w=1.26, l=0.15, fingers=1)
# The clocked devices are 0.5 um long: at ff_125 0.15 um ones let the held node drift 0.56 V in one half period.
GATED_N = dict(model="nfet_01v8", w=0.42, l=0.5, fingers=1)
GATED_P = dict(model="pfet_01v8", w=1.26, l=0.5, fingers=1)
PREDRIVE_N = dict(model="nfet_01v8", w=0.75, l=0.15, fingers=1)
PREDRIVE_P = dict(model="pfet_01v8", w=1.5, l=0.15, fingers=1)
# under 400 Ohm at every corner, against Rfb's 200 kOhm
DRIVE_N = dict(model="nfet_01v8", w=2, l=0.15, fingers=2)
DRIVE_P = dict(model="pfet_01v8", w=3, l=0.15, fingers=4)
BUFFER_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
BUFFER_P = dict(model="pfet_01v8", w=0.84, l=0.15, fingers=1)


# The comparator's SR latch is the master: it changes only after the rising edge of CLK. The clocked
# inverter passes its decision while CLK is low and holds it while CLK is high, so the pair is a flip-flop
# that takes the decision on the falling edge, and every stage after it switches once per decision.
PARTS = [
    *inverter("clock", "CLK", "clock_b", CLOCK_N, CLOCK_P),
    Part("data_p", "device", DATA_P, dict(D="stack_p", G="DECISION", S="VDD", B="VDD")),
    Part("gated_p", "device", GATED_P, dict(D="held", G="CLK", S="stack_p", B="VDD")),
    Part("gated_n", "device", GATED_N, dict(D="held", G="clock_b", S="stack_n", B="VSS")),
    Part("data_n", "device", DATA_N, dict(D="stack_n", G="DECISION", S="VSS", B="VSS")),
    *inverter("predrive", "held", "predrive", PREDRIVE_N, PREDRIVE_P),
    *inverter("drive", "predrive", "FEEDBACK", DRIVE_N, DRIVE_P),
    *inverter("buffer", "held", "DOUT", BUFFER_N, BUFFER_P),
]

GENERATORS = {"device": mos.device}
EXITS = {"FEEDBACK": "down", "VDD": "down", "VSS": "down", "CLK": "up", "DECISION": "up", "DOUT": "up"}


def draw_parts(layout):
    return {part.name: GENERATORS[part.kind](layout, **part.parameters) for part in PARTS}


def schematic(blocks):
    return composite(NAME, PORTS, [(part.name, blocks[part.name], part.nets) for part in PARTS])


def retimer(layout=None):
    """Draw the retimer and write its subcircuit: a Block whose ports are brought out beyond its substrate ring
    on met4."""
    route.check_names(PARTS, NAME)
    layout = layout or db.Layout()
    layout.dbu = 0.001
    blocks = draw_parts(layout)
    top, pads = route.two_rows(layout, NAME, PORTS, PARTS, blocks, None, EXITS)
    return Block(NAME, top, list(PORTS), schematic(blocks), {port: [dbox(box)] for port, box in pads.items()},
                 layers={port: tech.MET4 for port in pads}, layout=layout)
