"""The converter's phase generator: a bias, a clock buffer, three starved delay stages and one non-overlap latch for
each of the four cells, in four slices that the converter chains."""

import klayout.db as db

from .. import route, tech
from ..block import Block, composite
from ..primitives import mos
from ..route import Part, inverter
from ..shapes import dbox

FIRST = "phase_first"
DELAYED = "phase_delayed"
OUTPUTS = ["PHASE1", "PHASE1_B", "PHASE2_B"]
PORTS = {
    FIRST: ["CLK", "CLOCK_OUT", "BIAS_N", "BIAS_P", *OUTPUTS, "VDD", "VSS"],
    DELAYED: ["CLOCK_IN", "CLOCK_OUT", "BIAS_N", "BIAS_P", *OUTPUTS, "VDD", "VSS"],
}

# sizes
LOGIC_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
# Logic PMOS as narrow as the NMOS: at 20 MHz the gates have time to spare, and at ff_125 the narrower devices
# cut the generator's current by about 2.5 uA (2.6 points of efficiency in a schematic probe).
LOGIC_P = dict(model="pfet_01v8", w=0.42, l=0.15, fingers=1)
SWITCH_N = dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1)
SWITCH_P = dict(model="pfet_01v8", w=0.42, l=0.15, fingers=1)
# The bias is about 0.5 uA a branch: one long PMOS with its gate at VSS sets it, with no resistor, and each
# starving finger mirrors one branch.
BIAS_LIMIT = dict(model="pfet_01v8", w=0.42, l=20, fingers=1)
# Mirror devices are short, so that the bias charges the starving gates of all three stages soon after power-up;
# at L = 4 um the delay line stood still for the first 700 ns and VOUT with it.
MIRROR_N = dict(model="nfet_01v8", w=0.42, l=1, fingers=1)
MIRROR_P = dict(model="pfet_01v8", w=0.42, l=1, fingers=1)
# starving fingers of the slow inverter, set for the slow node's capacitance after extraction
SLOW_FINGERS = 16
# The restoring inverter is long, so that its current through the slow node's ramp stays small, and its PMOS three
# times as wide, so that it switches near VIN/2 and the stage delays both clock edges alike.
RESTORE_N = dict(model="nfet_01v8", w=0.42, l=1, fingers=1)
RESTORE_P = dict(model="pfet_01v8", w=1.68, l=1, fingers=1)


def starver(fingers, model):
    return dict(MIRROR_N if model == "n" else MIRROR_P, fingers=fingers)


def starved(name, source, output, fingers):
    """An inverter whose pull-down and pull-up currents are mirrored from the bias, fingers times a branch."""
    return [Part(f"{name}_n", "device", SWITCH_N, dict(D=output, G=source, S=f"{name}_source_n", B="VSS")),
            Part(f"{name}_starve_n", "device", starver(fingers, "n"),
                 dict(D=f"{name}_source_n", G="BIAS_N", S="VSS", B="VSS")),
            Part(f"{name}_p", "device", SWITCH_P, dict(D=output, G=source, S=f"{name}_source_p", B="VDD")),
            Part(f"{name}_starve_p", "device", starver(fingers, "p"),
                 dict(D=f"{name}_source_p", G="BIAS_P", S="VDD", B="VDD"))]


def logic(name, source, output):
    return inverter(name, source, output, LOGIC_N, LOGIC_P)


def nor(name, first, second, output):
    """Two-input NOR; first drives the upper device of the PMOS stack."""
    stack = f"{name}_stack"
    return [Part(f"{name}_first_n", "device", LOGIC_N, dict(D=output, G=first, S="VSS", B="VSS")),
            Part(f"{name}_second_n", "device", LOGIC_N, dict(D=output, G=second, S="VSS", B="VSS")),
            Part(f"{name}_first_p", "device", LOGIC_P, dict(D=stack, G=first, S="VDD", B="VDD")),
            Part(f"{name}_second_p", "device", LOGIC_P, dict(D=output, G=second, S=stack, B="VDD"))]


def non_overlap(clock):
    """PHASE1 follows the clock and PHASE2 its inverse, and each rises only after the other's copy two inverters
    later has fallen, so the two never overlap."""
    return [*logic("clock_invert", clock, "clock_b"),
            *nor("phase1_gate", "clock_b", "phase2_delayed", "PHASE1"),
            *nor("phase2_gate", clock, "phase1_delayed", "phase2"),
            *logic("phase1_invert", "PHASE1", "PHASE1_B"),
            *logic("phase1_delay", "PHASE1_B", "phase1_delayed"),
            *logic("phase2_invert", "phase2", "PHASE2_B"),
            *logic("phase2_delay", "PHASE2_B", "phase2_delayed")]


def bias():
    return [Part("bias_limit", "device", BIAS_LIMIT, dict(D="BIAS_N", G="VSS", S="VDD", B="VDD")),
            Part("bias_diode_n", "device", MIRROR_N, dict(D="BIAS_N", G="BIAS_N", S="VSS", B="VSS")),
            Part("bias_mirror", "device", MIRROR_N, dict(D="BIAS_P", G="BIAS_N", S="VSS", B="VSS")),
            Part("bias_diode_p", "device", MIRROR_P, dict(D="BIAS_P", G="BIAS_P", S="VDD", B="VDD"))]


def delay_stage(source, output):
    """One delay of about an eighth of a period, inverting: a starved inverter ramps the slow node, and once the
    restoring inverter after it starts to switch, a feedback pair enabled by the stage's input pulls the slow node
    the rest of the way, so that nothing after it conducts from rail to rail for long."""
    return [*starved("slow", source, "slow", SLOW_FINGERS),
            *inverter("restore", "slow", "restored", RESTORE_N, RESTORE_P),
            Part("assist_n", "device", LOGIC_N, dict(D="slow", G="restored", S="assist_source_n", B="VSS")),
            Part("assist_enable_n", "device", LOGIC_N, dict(D="assist_source_n", G=source, S="VSS", B="VSS")),
            Part("assist_p", "device", LOGIC_P, dict(D="slow", G="restored", S="assist_source_p", B="VDD")),
            Part("assist_enable_p", "device", LOGIC_P, dict(D="assist_source_p", G=source, S="VDD", B="VDD")),
            *logic("drive", "restored", output)]


PARTS = {
    FIRST: [*bias(), *logic("buffer_a", "CLK", "clock_b_in"), *logic("buffer_b", "clock_b_in", "CLOCK_OUT"),
            *non_overlap("CLOCK_OUT")],
    DELAYED: [*delay_stage("CLOCK_IN", "CLOCK_OUT"), *non_overlap("CLOCK_OUT")],
}

GENERATORS = {"device": mos.device}

# The clock and the bias leave each slice upward, towards the clock chain above the slices; the phases and the
# supplies leave downward, towards the slice's own stage.
DOWN = {port: "down" for port in [*OUTPUTS, "VDD", "VSS"]}
EXITS = {
    FIRST: {"CLK": "up", "CLOCK_OUT": "up", "BIAS_N": "up", "BIAS_P": "up", **DOWN},
    DELAYED: {"CLOCK_IN": "up", "CLOCK_OUT": "up", "BIAS_N": "up", "BIAS_P": "up", **DOWN},
}


def draw_parts(layout, name):
    return {part.name: GENERATORS[part.kind](layout, **part.parameters) for part in PARTS[name]}


def schematic(blocks, name):
    return composite(name, PORTS[name], [(part.name, blocks[part.name], part.nets) for part in PARTS[name]])


def slice_block(layout, name):
    """Draw a slice of the generator and write its subcircuit: a Block whose ports leave its substrate ring on
    met4."""
    route.check_names(PARTS[name], name)
    layout.dbu = 0.001
    blocks = draw_parts(layout, name)
    top, pads = route.two_rows(layout, name, PORTS[name], PARTS[name], blocks, None, EXITS[name])
    return Block(name, top, list(PORTS[name]), schematic(blocks, name),
                 {port: [dbox(box)] for port, box in pads.items()}, layers={port: tech.MET4 for port in pads},
                 layout=layout)


def phase_first(layout=None):
    return slice_block(layout or db.Layout(), FIRST)


def phase_delayed(layout=None):
    return slice_block(layout or db.Layout(), DELAYED)
