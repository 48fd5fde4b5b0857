"""The 2:1 switched-capacitor step-down converter: four series-parallel stages driven an eighth of a period apart by
the phase generator, with the output capacitor beside them."""

import dataclasses

import klayout.db as db

from .. import rings, route, shapes, tech
from ..block import Block, composite
from ..primitives import guard, mim, switch
from ..shapes import PART_PROPERTY, Canvas, dbox, grow, nm, snap_down, snap_up
from . import phases

NAME = "converter"
PORTS = ["CLK", "VIN", "VOUT", "VSS"]
STAGE = "converter_stage"
STAGE_PORTS = ["VIN", "VOUT", "VSS", *phases.OUTPUTS]
STAGES = 4

# Switches, sized at ss_m40 (doc/converter.rst). The two at VOUT sit at mid-rail with 0.9 V of drive, where
# nfet_01v8_lvt conducts about 2.6 times as well as nfet_01v8.
SWITCHES = {
    "input": dict(kind="pmos", model="pfet_01v8", w=2.5, l=0.15, fingers=2, drive=1),
    "top_out": dict(kind="nmos", model="nfet_01v8_lvt", w=2.5, l=0.15, fingers=2, drive=1),
    "bottom_out": dict(kind="nmos", model="nfet_01v8_lvt", w=2.5, l=0.15, fingers=2, drive=1),
    "ground": dict(kind="nmos", model="nfet_01v8", w=1, l=0.15, fingers=1, drive=1),
}

# Phase 1 puts the flying capacitor between VIN and VOUT, phase 2 between VOUT and VSS. Every switch cell's gate
# inverter runs from VIN, so its power counts against the efficiency.
STAGE_NETS = {
    "input": dict(A="VIN", B="flying_top", ON="PHASE1", VDD="VIN", VSS="VSS"),
    "bottom_out": dict(A="flying_bottom", B="VOUT", OFF="PHASE1_B", VDD="VIN", VSS="VSS"),
    "top_out": dict(A="flying_top", B="VOUT", OFF="PHASE2_B", VDD="VIN", VSS="VSS"),
    "ground": dict(A="flying_bottom", B="VSS", OFF="PHASE2_B", VDD="VIN", VSS="VSS"),
    "flying": dict(T1="flying_top", BOT="flying_bottom"),
}

# MiM units of 17.5 um, about 0.625 pF each with their wiring
UNIT_UM = 17.5
FLYING = dict(rows=4, columns=4)
OUTPUT = dict(rows=4, columns=8)


def stage_parts(layout):
    """The stage's switch cells and its flying capacitor: {name: Block}."""
    found = {name: switch.switch(layout, **parameters) for name, parameters in SWITCHES.items()}
    found["flying"] = mim.mim_array(layout, [1], UNIT_UM, UNIT_UM, FLYING["rows"], FLYING["columns"])
    return found


def stage_schematic(blocks):
    return composite(STAGE, STAGE_PORTS, [(name, blocks[name], STAGE_NETS[name]) for name in STAGE_NETS])


def slice_nets(index):
    """Nets of slice index: the clock runs from slice to slice, and each slice drives its own stage."""
    nets = dict(BIAS_N="bias_n", BIAS_P="bias_p", VDD="VIN", VSS="VSS",
                PHASE1=f"phase1_{index}", PHASE1_B=f"phase1_b_{index}", PHASE2_B=f"phase2_b_{index}",
                CLOCK_OUT=f"clock_{index}")
    if index == 0:
        nets["CLK"] = "CLK"
    else:
        nets["CLOCK_IN"] = f"clock_{index - 1}"
    return nets


def stage_nets(index):
    return dict(VIN="VIN", VOUT="VOUT", VSS="VSS", PHASE1=f"phase1_{index}", PHASE1_B=f"phase1_b_{index}",
                PHASE2_B=f"phase2_b_{index}")


OUTPUT_NETS = dict(T1="VOUT", BOT="VSS")


def instances(slices, stage, output):
    """(label, block, nets) of every instance of the converter, in the order of its subcircuit."""
    found = []
    for index in range(STAGES):
        found.append((f"phases_{index}", slices[index], slice_nets(index)))
        found.append((f"stage_{index}", stage, stage_nets(index)))
    found.append(("output", output, OUTPUT_NETS))
    return found


def schematic(slices, stage, output):
    return composite(NAME, PORTS, instances(slices, stage, output))


# Layout, in nm. The stage: its switch cells in a row inside a substrate ring, a channel of met3 trunks under
# them and the flying capacitor under the channel.
SWITCH_ORDER = ["input", "top_out", "bottom_out", "ground"]
SWITCH_GAP = 2000      # between switch cells
COLUMN = 260           # met2 column from a switch port down to its trunk
LANDING = (280, 370)   # met2 under a via2 on a trunk
CLEARANCE = 150        # from a column to met2 of another net, so that its landing keeps m2.2 too
DEEP = 20000           # how far below a switch cell a column is checked
SHEET_GAP = 1000       # from the flying capacitor's sheet to the stage's substrate ring
CAPM_SPACE = 1340      # Magic's capm.11: met3 of another net from capm
# The bottom plate's trunk lies next to the sheet, which it joins on met3; every other trunk keeps capm.11.
STAGE_TRACKS = ["flying_bottom", "flying_top", "VOUT", "PHASE2_B", "PHASE1_B", "PHASE1", "VSS", "VIN"]

# the converter
STRAP = 2000           # width of VIN, VOUT and VSS
BLOCK_GAP = 3000       # between columns, and from the last column to the output capacitor
RING = 2000            # from everything to the substrate ring's clear edge
SHIFT_STEP = 100       # of the search for a stage position whose stubs miss the slice's
# VSS joined to the output capacitor's sheet is met3 over 3 um wide, which keeps 0.4 um from other met3 (m3.3cd).
WIDE_SPACE = 400
# The phase tracks switch every period and run the width of a stage or a column, so they keep further apart than
# the least spacing, which would add about 10 fF of coupling to each.
PHASE_PITCH = 2000
PHASE_SPACE = PHASE_PITCH - route.TRUNK
# The bias lines run the converter's width beside the clock chain, so their tracks lie further apart than the
# least met3 spacing, which keeps each clock edge's kick on the starving bias small.
BIAS_SPACE = 1500


@dataclasses.dataclass
class Tap:
    """A met2 column that leaves a switch cell downward from top; via is the via1 that starts it, if it needs one."""
    x0: int
    x1: int
    top: int
    via: tuple = None

    @property
    def x(self):
        return (self.x0 + self.x1) // 2

    def moved(self, dx, dy):
        via = self.via and route.moved(self.via, dx, dy)
        return Tap(self.x0 + dx, self.x1 + dx, self.top + dy, via)


def fits(box, region):
    return (db.Region(db.Box(*box)) - region).is_empty()


def clear_of(box, blocked, space):
    return (db.Region(db.Box(*box)).sized(space - 1) & blocked).is_empty()


def switch_taps(block, ports):
    """A way out downward for each port of a switch cell, in its own nm: {port: Tap}.

    A port whose straps already carry met2 extends that met2 down; any other port gets a via1 on its lowest strap.
    Each column keeps CLEARANCE from met2 of other nets and from the columns found before it."""
    met1 = rings.layer_region(block.layout, block.cell, tech.MET1).merged()
    met2 = rings.layer_region(block.layout, block.cell, tech.MET2).merged()
    via1 = rings.layer_region(block.layout, block.cell, tech.VIA)
    via1.merged_semantics = False
    floor = nm(block.cell.dbbox().bottom) - DEEP
    half_via, half = nm(tech.VIA_SIZE) // 2, COLUMN // 2
    end = half_via + nm(tech.MET2_VIA_END)
    enclosures = [(nm(tech.MET1_VIA_ENCLOSURE), nm(tech.MET1_VIA_END)),
                  (nm(tech.MET1_VIA_END), nm(tech.MET1_VIA_ENCLOSURE))]
    taps, columns = {}, db.Region()
    for port in ports:
        straps = [route.box_nm(box) for box in block.pins[port]]
        own_met1 = met1.interacting(db.Region([db.Box(*box) for box in straps]))
        landed = via1 & own_met1
        own_met2 = met2.interacting(landed)
        blocked = met2.not_interacting(landed) + columns
        found = None

        # met2 of the port, extended down
        for polygon in sorted(own_met2.each(), key=lambda polygon: polygon.bbox().bottom):
            box = polygon.bbox()
            if polygon.is_box() and clear_of((box.left, floor, box.right, box.bottom), blocked, CLEARANCE):
                found = Tap(box.left, box.right, box.bottom)
                break

        # a via1 on the lowest strap, nearest its middle
        for x0, y0, x1, y1 in sorted(straps, key=lambda box: box[1]) if found is None else []:
            y = snap_down((y0 + y1) // 2)
            for x in sorted(range(snap_up(x0), x1, shapes.GRID), key=lambda x: abs(2 * x - x0 - x1)):
                via = (x - half_via, y - half_via, x + half_via, y + half_via)
                column = (x - half, floor, x + half, y + end)
                if (any(fits(grow(via, *enclosure), own_met1) for enclosure in enclosures)
                        and (db.Region(db.Box(*via)).sized(nm(tech.VIA_SPACE) - 1) & via1).is_empty()
                        and clear_of(column, blocked, CLEARANCE)):
                    found = Tap(x - half, x + half, y + end, via)
                    break
            if found:
                break
        if found is None:
            raise ValueError(f"{block.name}: no met2 column leaves port {port} downward")
        taps[port] = found
        columns += db.Region(db.Box(found.x0, floor, found.x1, found.top))
    return taps


def place(canvas, block, x, y, name=None):
    """An instance of a block at (x, y) nm, with its part name for the ring check."""
    array = db.CellInstArray(block.cell.cell_index(), db.Trans(db.Point(x * canvas.steps, y * canvas.steps)))
    if name is None:
        canvas.cell.insert(array)
    else:
        canvas.cell.insert(array, canvas.layout.properties_id({PART_PROPERTY: name}))


def via3_cuts(canvas, region):
    cuts = shapes.cut_array(canvas, tech.VIA3, region, nm(tech.VIA3_SIZE), nm(tech.VIA3_SPACE))
    assert cuts, f"no via3 fits in {region}"


def stub_to(canvas, x, y, trunk):
    """A met4 stub from a pad centred at (x, y) to a trunk, with via3 along the trunk's height: its stub record."""
    x0, y0, x1, y1 = trunk
    margin = (route.TRUNK - nm(tech.VIA3_SIZE)) // 2
    via3_cuts(canvas, (x - nm(tech.VIA3_SIZE) // 2, y0 + margin, x + nm(tech.VIA3_SIZE) // 2, y1 - margin))
    low, high = min(y - route.STUB // 2, y0), max(y + route.STUB // 2, y1)
    canvas.box(tech.MET4, (x - route.STUB // 2, low, x + route.STUB // 2, high))
    return (x, low + route.STUB // 2, high - route.STUB // 2)


def stage_block(layout=None):
    """Draw one stage and write its subcircuit: a Block whose ports leave its substrate ring upward on met4."""
    layout = layout or db.Layout()
    layout.dbu = 0.001
    parts = stage_parts(layout)
    top = layout.cell(STAGE) or layout.create_cell(STAGE)
    top.clear()
    canvas = Canvas(layout, top)
    flying = parts["flying"]
    sheet_top = nm(flying.cell.dbbox().top)
    spine = route.box_nm(flying.pins["T1"][0])

    # switch cells from x = 0, and the ways out of each
    x, placed, taps = 0, [], []
    for name in SWITCH_ORDER:
        block = parts[name]
        box = route.box_nm(block.cell.dbbox())
        dx = x - box[0]
        placed.append((name, dx, box))
        control = "ON" if "ON" in block.ports else "OFF"
        for port, tap in switch_taps(block, ["B", "A", control, "VSS", "VDD"]).items():
            taps.append((name, tap.moved(dx, 0), STAGE_NETS[name][port]))
        x = dx + box[2] + SWITCH_GAP

    # heights: sheet, substrate ring, channel, switch row
    sample = guard.guard_ring(layout, "ptap", 1, 1)
    clear_bottom = sheet_top + SHEET_GAP - nm(sample.cell.dbbox().bottom)
    channel_bottom = clear_bottom + route.MARGIN
    track_y, y = {}, channel_bottom + route.TRUNK // 2
    for net, following in zip(STAGE_TRACKS, [*STAGE_TRACKS[1:], None]):
        track_y[net] = y
        y += PHASE_PITCH if net in phases.OUTPUTS or following in phases.OUTPUTS else route.TRACK
    row_y = max(track_y.values()) + route.TRUNK // 2 + route.CHANNEL - min(box[1] for _, _, box in placed)
    assert track_y["flying_top"] - route.TRUNK // 2 - (sheet_top - mim.SHEET) >= CAPM_SPACE

    # columns: the ring's left side, the spine's met4, then the exits
    row_left = min(dx + box[0] for _, dx, box in placed)
    clear_left = min(row_left, spine[0]) - route.MARGIN
    side = route.box_nm(sample.pins["VSS"][2])
    side_x = clear_left + (side[0] + side[2]) // 2
    points = {}
    for name, tap, net in taps:
        points.setdefault(net, []).append(tap.x)
    points["VSS"].append(side_x)
    points["flying_top"] += [spine[0], spine[2]]
    taken = list(range(spine[0], spine[2] + 1, route.PITCH))
    exits = {}
    for port in STAGE_PORTS:
        exits[port] = route.free_column(min(points[port]), taken)
        taken.append(exits[port])
        points[port].append(exits[port])
    trunks = {net: (min(xs) - route.OVERHANG, track_y[net] - route.TRUNK // 2, max(xs) + route.OVERHANG,
                    track_y[net] + route.TRUNK // 2) for net, xs in points.items()}
    row_right = max(dx + box[2] for _, dx, box in placed)
    clear_right = max(row_right, *(box[2] for box in trunks.values())) + route.MARGIN
    clear_top = row_y + max(box[3] for _, _, box in placed) + route.MARGIN
    ring = guard.guard_ring(layout, "ptap", (clear_right - clear_left) / 1000, (clear_top - clear_bottom) / 1000)
    ring_top = clear_bottom + nm(ring.cell.dbbox().top)

    # cells
    place(canvas, flying, 0, 0)
    for name, dx, _ in placed:
        place(canvas, parts[name], dx, row_y, name)
    place(canvas, ring, clear_left, clear_bottom)

    # columns down to their trunks
    for _, tap, net in taps:
        tap = tap.moved(0, row_y)
        y = track_y[net]
        if tap.via:
            canvas.box(tech.VIA, tap.via)
        canvas.box(tech.MET2, (tap.x0, y, tap.x1, tap.top))
        canvas.box(tech.MET2, route.centred(tap.x, y, *LANDING))
        canvas.box(tech.VIA2, route.centred(tap.x, y, nm(tech.VIA2_SIZE)))
    for box in trunks.values():
        canvas.box(tech.MET3, box)

    # the flying capacitor's plates: the spine up to its trunk, the sheet up to its trunk
    trunk = trunks["flying_top"]
    canvas.box(tech.MET4, (spine[0], spine[3] - route.STUB, spine[2], trunk[3]))
    enclosure = nm(tech.MET4_VIA3_ENCLOSURE)
    margin = (route.TRUNK - nm(tech.VIA3_SIZE)) // 2
    via3_cuts(canvas, (spine[0] + enclosure, trunk[1] + margin, spine[2] - enclosure, trunk[3] - margin))
    trunk = trunks["flying_bottom"]
    canvas.box(tech.MET3, (trunk[0], sheet_top - mim.SHEET, trunk[2], trunk[1]))

    # the ring's VSS, and the exits above the ring
    canvas.box(tech.MET1, route.centred(side_x, track_y["VSS"], 320, route.TRUNK))
    route.stack(canvas, side_x, track_y["VSS"], tech.MET3, (route.PAD[0], route.TRUNK))
    pads = {}
    stubs = [("flying_top", x, spine[3], trunks["flying_top"][3])
             for x in (spine[0] + route.STUB // 2, (spine[0] + spine[2]) // 2, spine[2] - route.STUB // 2)]
    end = ring_top + route.EXIT
    for port, x in exits.items():
        pads[port] = (x - route.STUB // 2, end - route.STUB, x + route.STUB // 2, end)
        stubs.append((port, *stub_to(canvas, x, end - route.STUB // 2, trunks[port])))
    route.check_stubs(stubs)

    for port in STAGE_PORTS:
        x0, y0, x1, y1 = trunks[port]
        canvas.label(tech.MET3, port, x0 + route.OVERHANG, (y0 + y1) // 2)
    return Block(STAGE, top, list(STAGE_PORTS), stage_schematic(parts),
                 {port: [dbox(box)] for port, box in pads.items()}, layers={port: tech.MET4 for port in pads},
                 layout=layout)


# Tracks of the channel between the slices and the stages, bottom first: the supplies and the output as wide
# straps, and the three phases of every column on one track each. VSS lies next to the output capacitor's
# sheet, which it joins on met3.
MIDDLE_TRACKS = [(["VSS"], STRAP), (["VOUT"], STRAP),
                 *(([f"{name}_{index}" for index in range(STAGES)], route.TRUNK)
                   for name in ("phase2_b", "phase1_b", "phase1")),
                 (["VIN"], STRAP)]
# and above the slices: the clock chain, then the bias
TOP_TRACKS = [(["CLK", *(f"clock_{index}" for index in range(STAGES))], route.TRUNK),
              (["bias_p"], route.TRUNK), (["bias_n"], route.TRUNK)]


def track_heights(tracks, bottom, space, wide=()):
    """{net: (bottom, top)} of every net's track, the tracks space apart from bottom up, and PHASE_SPACE apart on
    either side of a track that holds a net of wide."""
    heights, y = {}, bottom
    for index, (nets, width) in enumerate(tracks):
        for net in nets:
            heights[net] = (y, y + width)
        following = tracks[index + 1][0] if index + 1 < len(tracks) else []
        apart = any(net in wide for net in [*nets, *following])
        y += width + (PHASE_SPACE if apart else space)
    return heights


def trunk_boxes(tracks, heights, spans):
    """{net: trunk box} from each net's span of x and its track's heights; trunks that share a track must not meet."""
    boxes = {}
    for nets, _ in tracks:
        ends = []
        for net in nets:
            low, high = spans[net]
            boxes[net] = (low - route.OVERHANG, heights[net][0], high + route.OVERHANG, heights[net][1])
            ends.append(boxes[net][::2])
        ends.sort()
        for (_, left_end), (right_start, _) in zip(ends, ends[1:]):
            assert right_start - left_end >= nm(tech.MET3_SPACE), f"trunks of {nets} meet"
    return boxes


def stub_records(pins, heights):
    """What route.check_stubs needs of the stubs that would join pins (net, x, pad centre y) to their trunks."""
    records = []
    for net, x, y in pins:
        y0, y1 = heights[net]
        records.append((net, x, min(y, y0 + route.STUB // 2), max(y, y1 - route.STUB // 2)))
    return records


def meets(records):
    try:
        route.check_stubs(records)
    except ValueError:
        return True
    return False


def exit_pins(block, nets, x, y, ports=None):
    """(net, x, pad centre y) of the met4 exits of a block placed at (x, y), or of the given ports only."""
    found = []
    for port, boxes in block.pins.items():
        if ports is None or port in ports:
            x0, y0, x1, y1 = route.box_nm(boxes[0])
            found.append((nets[port], x + (x0 + x1) // 2, y + (y0 + y1) // 2))
    return found


def leaving(block, way):
    return [port for port, direction in phases.EXITS[block.name].items() if direction == way]


def converter(layout=None):
    """Draw the converter and write its subcircuit: a Block with ports CLK VIN VOUT VSS. Slice K of the phase
    generator stands above stage K, and the output capacitor beside the last stage."""
    layout = layout or db.Layout()
    layout.dbu = 0.001
    slices = [phases.slice_block(layout, phases.FIRST)]
    slices += [phases.slice_block(layout, phases.DELAYED)] * (STAGES - 1)
    stage = stage_block(layout)
    output = mim.mim_array(layout, [1], UNIT_UM, UNIT_UM, OUTPUT["rows"], OUTPUT["columns"])
    top = layout.cell(NAME) or layout.create_cell(NAME)
    top.clear()
    canvas = Canvas(layout, top)

    # heights: the stages' exits end under the middle channel, the slices' exits start over it
    heights = track_heights(MIDDLE_TRACKS, 0, WIDE_SPACE, [f"{name}_{index}" for name in ("phase2_b", "phase1_b", "phase1")
                                                           for index in range(STAGES)])
    middle_height = max(top for _, top in heights.values())
    stage_box = route.box_nm(stage.cell.dbbox())
    stage_y = -route.CHANNEL - stage_box[3]
    slice_y = [middle_height + route.CHANNEL - route.box_nm(block.cell.dbbox())[1] for block in slices]

    # columns: each stage where its stubs miss its slice's
    left, columns, pins = 0, [], []
    for index, block in enumerate(slices):
        slice_box = route.box_nm(block.cell.dbbox())
        slice_x = left - slice_box[0]
        above = exit_pins(block, slice_nets(index), slice_x, slice_y[index], leaving(block, "down"))
        widths = (slice_box[2] - slice_box[0], stage_box[2] - stage_box[0])
        for shift in range(0, max(0, widths[0] - widths[1]) + 1, SHIFT_STEP):
            stage_x = left + shift - stage_box[0]
            below = exit_pins(stage, stage_nets(index), stage_x, stage_y)
            if not meets(stub_records(above + below, heights)):
                break
        else:
            raise ValueError(f"no place for stage {index} whose stubs miss those of slice {index}")
        columns.append((slice_x, stage_x))
        pins += above + below
        left += max(widths) + BLOCK_GAP

    # the output capacitor beside the last stage, its sheet against VSS
    output_box = route.box_nm(output.cell.dbbox())
    output_x, output_y = left - output_box[0], -output_box[3]
    spine = route.moved(route.box_nm(output.pins["T1"][0]), output_x, output_y)
    right = output_x + output_box[2]
    assert heights["VOUT"][0] - (output_y + output_box[3] - mim.SHEET) >= CAPM_SPACE

    # substrate ring round everything, and the left edge past it
    slice_top = max(slice_y[index] + route.box_nm(block.cell.dbbox())[3] for index, block in enumerate(slices))
    top_bottom = slice_top + route.CHANNEL
    upper_heights = track_heights(TOP_TRACKS, top_bottom, BIAS_SPACE)
    sample = guard.guard_ring(layout, "ptap", 1, 1)
    clear = (-RING, min(stage_y + stage_box[1], output_y + output_box[1]) - RING, right + RING,
             max(top for _, top in upper_heights.values()) + RING)
    ring = guard.guard_ring(layout, "ptap", (clear[2] - clear[0]) / 1000, (clear[3] - clear[1]) / 1000)
    edge = clear[0] + nm(ring.cell.dbbox().left) - route.EXIT
    side = route.box_nm(sample.pins["VSS"][2])
    side_x = clear[0] + (side[0] + side[2]) // 2

    # middle channel
    spans = route.spans_of([route.Pin(net, x, y) for net, x, y in pins])
    for net in ("VIN", "VOUT", "VSS"):
        spans[net] = (edge + route.OVERHANG, right - route.OVERHANG)
    middle = trunk_boxes(MIDDLE_TRACKS, heights, spans)
    stubs = [(net, *stub_to(canvas, x, y, middle[net])) for net, x, y in pins]
    canvas.box(tech.MET4, (spine[0], spine[3] - route.STUB, spine[2], middle["VOUT"][3]))
    enclosure = nm(tech.MET4_VIA3_ENCLOSURE)
    margin = nm(tech.MET3_VIA3_ENCLOSURE)
    via3_cuts(canvas, (spine[0] + enclosure, middle["VOUT"][1] + margin, spine[2] - enclosure,
                       middle["VOUT"][3] - margin))
    stubs += [("VOUT", x, spine[3], middle["VOUT"][3])
              for x in (spine[0] + route.STUB // 2, (spine[0] + spine[2]) // 2, spine[2] - route.STUB // 2)]
    sheet = route.moved(route.box_nm(output.pins["BOT"][0]), output_x, output_y)
    canvas.box(tech.MET3, (sheet[0], output_y + output_box[3] - mim.SHEET, sheet[2], middle["VSS"][1]))
    vss_y = (middle["VSS"][1] + middle["VSS"][3]) // 2
    canvas.box(tech.MET1, route.centred(side_x, vss_y, 320, route.TRUNK))
    route.stack(canvas, side_x, vss_y, tech.MET3, (route.PAD[0], route.TRUNK))

    # clock chain and bias above the slices
    upper = []
    for index, block in enumerate(slices):
        upper += exit_pins(block, slice_nets(index), columns[index][0], slice_y[index], leaving(block, "up"))
    spans = route.spans_of([route.Pin(net, x, y) for net, x, y in upper])
    spans["CLK"] = (edge + route.OVERHANG, spans["CLK"][1])
    upper_trunks = trunk_boxes(TOP_TRACKS, upper_heights, spans)
    stubs += [(net, *stub_to(canvas, x, y, upper_trunks[net])) for net, x, y in upper]
    route.check_stubs(stubs)
    trunks = {**middle, **upper_trunks}
    for box in trunks.values():
        canvas.box(tech.MET3, box)

    # cells
    for index, block in enumerate(slices):
        place(canvas, block, columns[index][0], slice_y[index], f"phases_{index}")
        place(canvas, stage, columns[index][1], stage_y, f"stage_{index}")
    place(canvas, output, output_x, output_y, "output")
    place(canvas, ring, clear[0], clear[1])

    # labels: the ports at the left edge, the inner nets on their trunks
    for net, box in trunks.items():
        x = box[0] + route.OVERHANG if net not in PORTS else edge + route.OVERHANG
        canvas.label(tech.MET3, net, x, (box[1] + box[3]) // 2)
    return Block(NAME, top, list(PORTS), schematic(slices, stage, output), layout=layout)
