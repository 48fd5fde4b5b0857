"""Interdigitated pair of sky130_fd_pr__res_xhigh_po resistors in straight segments."""

import math
import numbers

from .. import shapes, tech
from ..block import Block
from ..shapes import Canvas, bounds, dbox, grow, name_part, nm, on_grid, um_text

MODEL = "sky130_fd_pr__res_xhigh_po"
ORDERS = ("ABAB", "ABBA")

# The continuous models scale the generic device to any width, and the kit's fixed widths
# (0p35 to 5p73) bound it. The least length keeps Magic's body, POLYRES less 0.08 um at each
# end, at least 0.35 um long.
LEAST_WIDTH = 0.35
MOST_WIDTH = 5.73
LEAST_LENGTH = round(float(tech.XHIGH_PO_WIDTH) + 2 * float(tech.XHIGH_PO_END), 3)

HEAD = nm(tech.XHIGH_PO_HEAD)
END = nm(tech.XHIGH_PO_END)
SPACE = nm(tech.XHIGH_PO_SPACE)
SLOT_WIDTH = nm(tech.XHIGH_PO_SLOT_WIDTH)
SLOT_LENGTH = nm(tech.XHIGH_PO_SLOT_LENGTH)
SLOT_SPACE = nm(tech.XHIGH_PO_SLOT_SPACE)
SLOT_BORDER = nm(tech.XHIGH_PO_SLOT_BORDER)

# met2 tracks across the heads, counted from the head's outer end: A's links, B's links, VSS
VIA = nm(tech.VIA_SIZE)
TRACK = VIA + 2 * nm(tech.MET2_VIA_ENCLOSURE)
TRACK_END = nm(tech.MET2_VIA_END)
TRACK_PITCH = 560
FIRST_TRACK = 280
TRACKS = {"A": 0, "B": 1, "VSS": 2}

assert SLOT_LENGTH + 2 * SLOT_BORDER == HEAD + END
assert FIRST_TRACK - VIA // 2 >= nm(tech.MET1_VIA_END)
assert FIRST_TRACK + max(TRACKS.values()) * TRACK_PITCH + TRACK // 2 <= HEAD - nm(tech.MET1_VIA_END)
assert TRACK_PITCH - TRACK >= 2 * nm(tech.MET2_SPACE)
assert nm(LEAST_WIDTH) >= VIA + 2 * nm(tech.MET1_VIA_END)
assert nm(LEAST_WIDTH) >= SLOT_WIDTH + 2 * SLOT_BORDER
assert SPACE >= max(nm(tech.LI_SPACE), 2 * nm(tech.MET1_SPACE))


def check_length(name, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if value < low - 1e-9:
        raise ValueError(f"{name} = {value} um is under the kit's least of {low} um for {MODEL}")
    if high is not None and value > high + 1e-9:
        raise ValueError(f"{name} = {value} um is over the widest the kit models, {high} um, for {MODEL}")
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")


def check(w, l, segments, order, l_b=None, taps=False):
    check_length("w", w, LEAST_WIDTH, MOST_WIDTH)
    check_length("l", l, LEAST_LENGTH)
    if l_b is not None:
        check_length("l_b", l_b, LEAST_LENGTH)
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 1:
        raise ValueError(f"segments = {segments!r} is unusable; it must be a whole number of at least 1")
    if order not in ORDERS:
        raise ValueError(f"order {order!r} is unknown; use one of {', '.join(ORDERS)}")
    if order == "ABBA" and segments % 2:
        raise ValueError(f"segments = {segments} is odd, and the ABBA order needs an even number per resistor")
    if not isinstance(taps, bool):
        raise ValueError(f"taps must be true or false, not {taps!r}")
    if taps and segments < 2:
        raise ValueError(f"taps asks for the inner nodes, and with segments = {segments} neither resistor has one")


def sequence(segments, order):
    """The resistor of each working segment from left to right."""
    unit = order if order == "ABAB" else "ABBA"
    return list(unit * (segments // 2)) + (["A", "B"] if segments % 2 else [])


def chains(pattern):
    """For each resistor, the positions of its segments left to right, counting the left dummy as 0."""
    return {name: [index + 1 for index, found in enumerate(pattern) if found == name] for name in "AB"}


def head_box(x, w, length, top):
    """The contact region of a head as Magic reads it: the head poly and 0.08 um into POLYRES."""
    if top:
        return (x, length - END, x + w, length + HEAD)
    return (x, -HEAD, x + w, END)


def track_y(length, top, track):
    offset = FIRST_TRACK + TRACKS[track] * TRACK_PITCH
    return length + HEAD - offset if top else -HEAD + offset


def top_track_b(length_a, length_b):
    """Height of B's top links when B's segments may be longer or shorter than A's.

    A's top links and the dummies' VSS track run at A's length across B's heads. Where B's own
    middle track would come within a pitch of them, it moves inside B's head, level with A's middle
    track while the head reaches that high, and else to the head's end away from A's tracks."""
    own = track_y(length_b, True, "B")
    level = track_y(length_a, True, "B")
    low, high = track_y(length_a, True, "VSS") - TRACK_PITCH, track_y(length_a, True, "A") + TRACK_PITCH
    if own == level or not low < own < high:
        return own
    lowest, highest = track_y(length_b, True, "VSS"), track_y(length_b, True, "A")
    if lowest <= level <= highest:
        return level
    return highest if length_b > length_a else lowest


def draw_head(canvas, x, w, length, top):
    """Licon slots along the segment, li1 and met1 over the contact region, and mcons between them."""
    y0 = length if top else -SLOT_LENGTH
    count = (w - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE)
    used = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    first = x + shapes.snap_down((w - used) // 2)
    for index in range(count):
        slot_x = first + index * (SLOT_WIDTH + SLOT_SPACE)
        canvas.box(tech.LICON, (slot_x, y0, slot_x + SLOT_WIDTH, y0 + SLOT_LENGTH))
    region = head_box(x, w, length, top)
    canvas.box(tech.LI1, region)
    end = nm(tech.MET1_MCON_END)
    shapes.cuts(canvas, "mcon", grow(region, -end))
    canvas.box(tech.MET1, region)
    return region


def track_box(xs, y):
    reach = VIA // 2 + TRACK_END
    return (min(xs) - reach, y - TRACK // 2, max(xs) + reach, y + TRACK // 2)


def link(canvas, xs, y):
    """A met2 track at height y with a via onto the met1 of each head centred at xs."""
    half = VIA // 2
    for x in xs:
        canvas.box(tech.VIA, (x - half, y - half, x + half, y + half))
    canvas.box(tech.MET2, track_box(xs, y))


def resistor_pair(layout, w, l, segments, order="ABBA", l_b=None, taps=False):
    """Resistors A and B of `segments` straight segments each, w by l um (B's l_b um when given), joined in
    series through metal.

    The segments stand side by side along x, in the given order, with a dummy of A's length at each
    end whose heads and body are covered by met1 on VSS. Every segment's body terminal is VSS, and
    every segment's bottom is at y = 0. With taps, each inner node A_k and B_k is a port on its met2 link."""
    check(w, l, segments, order, l_b, taps)
    shapes.dbu_steps(layout)
    if l_b is None or nm(l_b) == nm(l):
        l_b = l
    name = (f"res_xhigh_po_pair_w{name_part(w)}_l{name_part(l)}" + (f"_lb{name_part(l_b)}" if l_b != l else "")
            + f"_s{segments}_{order.lower()}" + ("_taps" if taps else ""))
    width = nm(w)
    lengths = {"A": nm(l), "B": nm(l_b)}
    pitch = width + SPACE
    pattern = sequence(segments, order)
    places = chains(pattern)
    count = len(pattern) + 2
    xs = [index * pitch for index in range(count)]
    centres = [x + width // 2 for x in xs]
    tall = [lengths["A"]] + [lengths[resistor] for resistor in pattern] + [lengths["A"]]
    top_tracks = {"A": track_y(lengths["A"], True, "A"), "B": top_track_b(lengths["A"], lengths["B"])}
    ports = ["A1", "A2", "B1", "B2", "VSS"]

    # ends of each chain: the first segment's bottom, then alternately top and bottom
    pins = {}
    links = []
    inner = {}
    for resistor, positions in places.items():
        length = lengths[resistor]
        for k, (left, right) in enumerate(zip(positions, positions[1:])):
            top = k % 2 == 0
            y = top_tracks[resistor] if top else track_y(length, False, resistor)
            links.append(([centres[left], centres[right]], y))
            inner[f"{resistor}_{k + 1}"] = [track_box([centres[left], centres[right]], y)]
        last_top = len(positions) % 2 == 1
        pins[resistor + "1"] = [head_box(xs[positions[0]], width, length, False)]
        pins[resistor + "2"] = [head_box(xs[positions[-1]], width, length, last_top)]
    dummies = [(x, -HEAD, x + width, lengths["A"] + HEAD) for x in (xs[0], xs[-1])]
    pins["VSS"] = dummies
    layers = {}
    if taps:
        pins.update(inner)
        ports += list(inner)
        layers = {port: tech.MET2 for port in inner}

    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell)

        # poly, resistor marker and heads of every segment
        for x, length in zip(xs, tall):
            canvas.box(tech.POLY, (x, -HEAD, x + width, length + HEAD))
            canvas.box(tech.POLYRES, (x, 0, x + width, length))
            for top in (False, True):
                draw_head(canvas, x, width, length, top)
        for box in dummies:
            canvas.box(tech.MET1, box)

        # implants over the whole row
        poly = (xs[0], -HEAD, xs[-1] + width, max(tall) + HEAD)
        urpm = grow(poly, nm(tech.URPM_ENCLOSURE))
        assert min(urpm[2] - urpm[0], urpm[3] - urpm[1]) >= nm(tech.URPM_WIDTH)
        canvas.box(tech.URPM, urpm)
        canvas.box(tech.NPC, grow(poly, nm(tech.NPC_RESISTOR_ENCLOSURE)))
        canvas.box(tech.PSDM, grow(poly, nm(tech.PSDM_RESISTOR_ENCLOSURE)))

        # series links and the dummies' VSS track
        for ends, y in links:
            link(canvas, ends, y)
        link(canvas, [centres[0], centres[-1]], track_y(lengths["A"], True, "VSS"))

        for port in ports:
            x0, y0, x1, y1 = pins[port][0]
            canvas.label(layers.get(port, tech.MET1), port, shapes.snap_down((x0 + x1) // 2),
                         shapes.snap_down((y0 + y1) // 2))

    netlist = subcircuit(name, ports, places, w, {"A": l, "B": l_b})
    return Block(name, cell, ports, netlist, {port: [dbox(box) for box in boxes] for port, boxes in pins.items()},
                 layers=layers, layout=layout)


def subcircuit(name, ports, places, w, lengths):
    """One kit device per segment, r0 towards port 1, the dummies first and last with every terminal on VSS."""
    size = {resistor: f"w={um_text(w)} l={um_text(length)}" for resistor, length in lengths.items()}
    lines = [f".subckt {name} {' '.join(ports)}", f"XD1 VSS VSS VSS {MODEL} {size['A']}"]
    for resistor, positions in places.items():
        nodes = [f"{resistor}1"] + [f"{resistor}_{k}" for k in range(1, len(positions))] + [f"{resistor}2"]
        for k in range(len(positions)):
            lines.append(f"X{resistor}{k + 1} {nodes[k]} {nodes[k + 1]} VSS {MODEL} {size[resistor]}")
    lines += [f"XD2 VSS VSS VSS {MODEL} {size['A']}", ".ends", ""]
    return "\n".join(lines)
