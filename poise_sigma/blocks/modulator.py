"""The passive second-order sigma-delta modulator, laid out whole from the primitives and two blocks."""

import tomllib
from pathlib import Path

import klayout.db as db

from .. import route, tech
from ..block import Block, composite
from ..primitives import guard, mim, resistor
from ..route import Pin, box_nm, centred
from ..shapes import Canvas, nm, snap_down, snap_up
from . import comparator, retimer

NAME = "modulator"
PORTS = ["VIN", "CLK", "DOUT", "VCM", "VDD", "VSS"]
VALUES = Path(__file__).resolve().parent.parent / "sizing" / "values.toml"

# spacing in nm
GAP = 4000         # between blocks of the top band and between the resistor rows
COLUMN = 900       # between the via columns beside the resistor heads
BESIDE = 1500      # from the resistor heads to the first via column
CLEAR = 2000       # from a MiM sheet to the nearest trunk, over capm.11's 1.34 um
TAB = 1000         # depth of the met3 tab under a MiM sheet that carries its bottom plate
RING = 2000        # from everything to the substrate ring's clear edge


def values(path=VALUES):
    return tomllib.loads(Path(path).read_text())


def parts(layout, table):
    """Every part of the modulator drawn in one layout: {name: Block}."""
    drawn = table["drawn"]
    return {
        "input_feedback": resistor.resistor_pair(layout, drawn["rin_rfb_width_um"], drawn["rin_segment_length_um"],
                                                 drawn["rin_rfb_segments"], "ABBA",
                                                 l_b=drawn["rfb_segment_length_um"]),
        "filter_divider": resistor.resistor_pair(layout, drawn["r2_width_um"], drawn["r2_segment_length_um"],
                                                 drawn["r2_segments"], "ABBA", taps=True),
        "loop_capacitors": mim.mim_array(layout, [drawn["c2_units"], drawn["c1_units"]], drawn["mim_unit_um"],
                                         drawn["mim_unit_um"], 2, (drawn["c1_units"] + drawn["c2_units"]) // 2),
        "decoupling": mim.mim_array(layout, [1], drawn["mim_unit_um"], drawn["mim_unit_um"], 1,
                                    drawn["decoupling_units"]),
        "comparator": comparator.comparator(layout),
        "retimer": retimer.retimer(layout),
    }


def check(table):
    """The drawn parts must be the sizing study's values: R2 and the divider share one row of equal segments."""
    drawn = table["drawn"]
    if drawn["r2_segments"] != 2:
        raise ValueError(f"R2 in {drawn['r2_segments']} segments; the filter row holds R2 as two segments")
    divider = drawn["divider_segments"] * drawn["divider_segment_length_um"]
    if abs(divider - drawn["r2_segment_length_um"]) > 0.011:
        raise ValueError(f"a divider resistor of {divider:g} um is not one R2 segment of "
                         f"{drawn['r2_segment_length_um']:g} um, so the two can't share a row")
    if drawn["divider_width_um"] != drawn["r2_width_um"]:
        raise ValueError("the divider and R2 must be drawn at one width to share a row")
    if (drawn["c1_units"] + drawn["c2_units"]) % 2:
        raise ValueError("C1 and C2 must fill two rows of units")


# Nets of each part's ports. The filter row holds R2 (A, X to Y) and the divider (B, VDD to VSS through VCM).
NETS = {
    "input_feedback": dict(A1="VIN", A2="X", B1="FEEDBACK", B2="X", VSS="VSS"),
    "filter_divider": dict(A1="X", A2="Y", B1="VDD", B2="VSS", VSS="VSS", A_1="filter_middle", B_1="VCM"),
    "loop_capacitors": dict(T1="Y", T2="X", BOT="VSS"),
    "decoupling": dict(T1="VCM", BOT="VSS"),
    "comparator": dict(INP="Y", INN="VCM", CLK="CLK", Q="DECISION", QB="decision_b", VDD="VDD", VSS="VSS"),
    "retimer": dict(DECISION="DECISION", CLK="CLK", FEEDBACK="FEEDBACK", DOUT="DOUT", VDD="VDD", VSS="VSS"),
}


def schematic(blocks):
    return composite(NAME, PORTS, [(name, blocks[name], NETS[name]) for name in NETS])


def bbox(block, trans=db.Trans()):
    return box_nm(block.cell.dbbox().transformed(trans.to_dtype(0.001)))


def pin_box(block, port, trans, index=0):
    return box_nm(block.pins[port][index].transformed(trans.to_dtype(0.001)))


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def place(canvas, block, trans):
    steps = canvas.steps
    moved = db.Trans(trans.rot, trans.is_mirror(), db.Vector(trans.disp.x * steps, trans.disp.y * steps))
    canvas.cell.insert(db.CellInstArray(block.cell.cell_index(), moved))


def modulator(layout=None, table=None):
    """Draw the modulator and write its subcircuit: a Block with ports VIN CLK DOUT VCM VDD VSS."""
    table = table or values()
    check(table)
    layout = layout or db.Layout()
    layout.dbu = 0.001
    blocks = parts(layout, table)
    top = layout.cell(NAME) or layout.create_cell(NAME)
    top.clear()
    canvas = Canvas(layout, top)

    # resistor rows, turned so that every head with a port lies at the right end
    turn = db.Trans.R90
    wide, narrow = blocks["input_feedback"], blocks["filter_divider"]
    narrow_box = bbox(narrow, turn)
    right = snap_up(-narrow_box[0]) + narrow_box[2]
    wide_at = db.Trans(turn, db.Vector(right - bbox(wide, turn)[2], -bbox(wide, turn)[1]))
    wide_box = bbox(wide, wide_at)
    narrow_at = db.Trans(turn, db.Vector(right - narrow_box[2], wide_box[3] + GAP - narrow_box[1]))
    narrow_box = bbox(narrow, narrow_at)
    place(canvas, wide, wide_at)
    place(canvas, narrow, narrow_at)
    heads_end = max(pin_box(wide, "A1", wide_at)[2], pin_box(narrow, "A1", narrow_at)[2])

    # each head runs right on met1 to a via column of its own; the feedback head comes first
    heads = [("input_feedback", "B1"), ("input_feedback", "B2"), ("input_feedback", "A2"), ("filter_divider", "A1"),
             ("filter_divider", "A2"), ("input_feedback", "A1"), ("filter_divider", "B1"),
             ("filter_divider", "B2"), ("input_feedback", "VSS"), ("filter_divider", "VSS")]
    lower_pins = []
    for index, (name, port) in enumerate(heads):
        block, at = blocks[name], (wide_at if name == "input_feedback" else narrow_at)
        head = pin_box(block, port, at)
        x = heads_end + BESIDE + index * COLUMN
        y = snap_down((head[1] + head[3]) // 2)
        canvas.box(tech.MET1, (head[2] - 200, y - 200, x + 200, y + 200))
        lower_pins.append(Pin(NETS[name][port], x, y))
    tap = pin_box(narrow, "B_1", narrow_at)
    tap_x, tap_y = snap_down((tap[0] + tap[2]) // 2), snap_down((tap[1] + tap[3]) // 2)
    canvas.box(tech.MET2, centred(tap_x, tap_y, 400))
    lower_pins.append(Pin("VCM", tap_x, tap_y, tech.MET2))

    # top band, right to left: retimer over the feedback column, loop capacitors, comparator, decoupling
    feedback_x = lower_pins[0].x
    retimer_exit = box_nm(blocks["retimer"].pins["FEEDBACK"][0])
    xs = {"retimer": feedback_x - centre(retimer_exit)[0]}
    left = xs["retimer"] + bbox(blocks["retimer"])[0]
    for name in ("loop_capacitors", "comparator", "decoupling"):
        box = bbox(blocks[name])
        xs[name] = left - GAP - box[2]
        left = xs[name] + box[0]

    # the channel's height from its track count, then the band above it
    exits = {"comparator": comparator.EXITS, "retimer": retimer.EXITS}

    def tab(name, band_y):
        """Where the met3 tab under a MiM sheet meets its via3 and stub."""
        sheet, plate = bbox(blocks[name]), box_nm(blocks[name].pins["BOT"][0])
        return snap_down((sheet[0] + sheet[2]) // 2) + xs[name], plate[1] - TAB + band_y[name]

    def band_pins(band_y):
        found = []
        for name in ("comparator", "retimer"):
            for port, leaving in exits[name].items():
                x, y = centre(box_nm(blocks[name].pins[port][0]))
                found.append((Pin(NETS[name][port], x + xs[name], y + band_y[name], tech.MET4), leaving == "up"))
        for name in ("loop_capacitors", "decoupling"):
            block = blocks[name]
            for port in block.ports:
                if port == "BOT":
                    found.append((Pin("VSS", *tab(name, band_y), tech.MET4), False))
                    continue
                box = box_nm(block.pins[port][0])
                found.append((Pin(NETS[name][port], centre(box)[0] + xs[name], box[1] + band_y[name] + 200,
                                  tech.MET4), False))
        return found

    ring_x = min(narrow_box[0], left) - RING
    sample = guard.guard_ring(layout, "ptap", 1, 1)
    side = box_nm(sample.pins["VSS"][2])
    ring_pin = Pin("VSS", ring_x + (side[0] + side[2]) // 2, None)
    zero = {name: 0 for name in xs}
    channel = [pin for pin, upper in band_pins(zero) if not upper] + lower_pins + [ring_pin]
    count = max(route.tracks(route.spans_of(channel)).values()) + 1
    channel_bottom = max(narrow_box[3], max(pin.y for pin in lower_pins)) + route.CHANNEL + route.STUB
    channel_top = channel_bottom + (count - 1) * route.TRACK + route.TRUNK + route.CHANNEL
    band_y = {}
    for name in xs:
        block = blocks[name]
        floor = bbox(block)[1]
        if name in ("loop_capacitors", "decoupling"):
            floor = box_nm(block.pins["BOT"][0])[1] - TAB - route.STUB - CLEAR
        band_y[name] = snap_up(channel_top - floor)

    # parts of the band, and the bottom-plate tabs under the MiM sheets
    for name in xs:
        place(canvas, blocks[name], db.Trans(db.Vector(xs[name], band_y[name])))
    found = band_pins(band_y)
    for name in ("loop_capacitors", "decoupling"):
        x, y = tab(name, band_y)
        canvas.box(tech.MET3, (x - 400, y - 400, x + 400, y + TAB + 400))
        canvas.box(tech.VIA3, centred(x, y, nm(tech.VIA3_SIZE)))

    # channel below the band and channel above it
    lower = [pin for pin, upper in found if not upper] + lower_pins + [ring_pin]
    trunks, used, _ = route.route(canvas, lower, channel_bottom)
    assert used == count
    upper = [pin for pin, upper in found if upper]
    band_top = max(bbox(blocks[name])[3] + band_y[name] for name in xs)
    upper_bottom = band_top + CLEAR + route.CHANNEL
    # CLK and DECISION run side by side across the band, so their tracks are three pitches apart.
    upper_trunks, _, _ = route.route(canvas, upper, upper_bottom, pitch=3 * route.TRACK)
    trunks.update(upper_trunks)

    # substrate ring round everything
    right_end = max(heads_end + BESIDE + len(heads) * COLUMN, bbox(blocks["retimer"])[2] + xs["retimer"])
    extent = (ring_x, -RING, right_end + RING, max(box[3] for box in upper_trunks.values()) + RING)
    ring = guard.guard_ring(layout, "ptap", (extent[2] - extent[0]) / 1000, (extent[3] - extent[1]) / 1000)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(db.Point(extent[0], extent[1]))))

    # labels: the ports, and the loop's inner nets for the benches
    for net in ("VIN", "CLK", "DOUT", "VCM", "VDD", "VSS", "X", "Y", "FEEDBACK", "DECISION"):
        x0, y0, x1, y1 = trunks[net]
        canvas.label(tech.MET3, net, x0 + route.OVERHANG, (y0 + y1) // 2)

    return Block(NAME, top, list(PORTS), schematic(blocks), layout=layout)
