"""Row placer and channel router shared by the blocks: two rows of cells in their guard rings."""

import dataclasses

import klayout.db as db

from . import tech
from .primitives import guard
from .shapes import PART_PROPERTY, Canvas, nm, snap_up

PITCH = 700        # between via stacks beside a cell
EDGE = 450         # from a cell's edge to its first via stack
GAP = 800          # from a cell's last via stack to the next cell
TRACK = 700        # between met3 trunks in the channel
TRUNK = 400        # met3 trunk width
OVERHANG = 350     # of a trunk past its outer stubs, enough for m3.6 on a trunk of one stub
PAD = (400, 600)   # met3 pad of a via stack, long enough for m3.6
STUB = 400         # met4 stub width
MARGIN = 500       # inside a guard ring's clear area
CHANNEL = 800      # from a row to the first or last trunk
EXIT = 1000        # length of a port's met4 exit past the substrate ring


@dataclasses.dataclass
class Part:
    name: str
    kind: str
    parameters: dict
    nets: dict

    @property
    def row(self):
        return "p" if self.parameters["model"].startswith("pfet") else "n"


def inverter(name, source, output, n_size, p_size):
    """An inverter as two parts, {name}_n and {name}_p."""
    return [Part(f"{name}_n", "device", n_size, dict(D=output, G=source, S="VSS", B="VSS")),
            Part(f"{name}_p", "device", p_size, dict(D=output, G=source, S="VDD", B="VDD"))]


@dataclasses.dataclass(eq=False)
class Pin:
    """A point that a met4 stub joins to its net's trunk. layer is the metal at the point (met1, met2 or met4);
    a pin with no height lies on a vertical ring side; an exit ("up" or "down") leaves its trunk on met4."""
    net: str
    x: int
    y: int
    layer: tuple = tech.MET1
    leaving: str = None


def box_nm(dbox):
    return (nm(dbox.left), nm(dbox.bottom), nm(dbox.right), nm(dbox.top))


def moved(box, dx, dy):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def centred(x, y, size_x, size_y=None):
    size_y = size_x if size_y is None else size_y
    return (x - size_x // 2, y - size_y // 2, x + size_x // 2, y + size_y // 2)


def bounding(first, second):
    return (min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3]))


def free_column(x, taken):
    """The first column at or right of x that keeps a stack's pitch from every column taken."""
    while any(abs(x - other) < PITCH for other in taken):
        x += nm(tech.GRID) * 10
    return x


def plan_row(blocks, parts, taken=(), start=0):
    """Cells from x = start with their via stacks beside each: ([(part, dx)], pins at row height 0, extent).

    A stack never shares a column with one in taken, so that the two rows' met4 stubs can't meet."""
    placed, pins, x, extent = [], [], start, None
    for part in parts:
        block = blocks[part.name]
        bbox = box_nm(block.cell.dbbox())
        dx = x - bbox[0]
        placed.append((part, dx))
        cell = moved(bbox, dx, 0)
        column = cell[2] + EDGE
        for port in (port for port in block.ports if port != "B"):
            strap = moved(box_nm(block.pins[port][0]), dx, 0)
            column = free_column(column, taken)
            pins.append(Pin(part.nets[port], column, (strap[1] + strap[3]) // 2))
            column += PITCH
        x = column - PITCH + GAP
        extent = bounding(cell if extent is None else bounding(extent, cell), (cell[2], cell[1], column, cell[3]))
    return placed, pins, extent


def draw_row(canvas, blocks, placed, pins, y):
    """Insert the planned cells at row height y and run each used strap out to its via stack."""
    columns = iter(pins)
    for part, dx in placed:
        block = blocks[part.name]
        array = db.CellInstArray(block.cell.cell_index(), db.Trans(db.Point(dx * canvas.steps, y * canvas.steps)))
        canvas.cell.insert(array, canvas.layout.properties_id({PART_PROPERTY: part.name}))
        for port in (port for port in block.ports if port != "B"):
            pin = next(columns)
            strap = moved(box_nm(block.pins[port][0]), dx, y)
            canvas.box(tech.MET1, (strap[2] - 100, strap[1], pin.x + 200, strap[3]))
            pin.y += y


def stack(canvas, x, y, top, pad=PAD):
    """Via stack from met1 at (x, y) up to met3, or to met4 when top is MET4."""
    canvas.box(tech.VIA, centred(x, y, nm(tech.VIA_SIZE)))
    canvas.box(tech.MET2, centred(x, y, 400))
    canvas.box(tech.VIA2, centred(x, y, nm(tech.VIA2_SIZE)))
    canvas.box(tech.MET3, centred(x, y, *pad))
    if top == tech.MET4:
        canvas.box(tech.VIA3, centred(x, y, nm(tech.VIA3_SIZE)))


def tracks(spans):
    """Pack trunks onto channel tracks, left edge first: {net: track}."""
    found, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low > end + nm(tech.MET3_SPACE) + 2 * OVERHANG:
                ends[index] = high
                found[net] = index
                break
        else:
            found[net] = len(ends)
            ends.append(high)
    return found


def check_stubs(stubs):
    """Two met4 stubs of different nets closer than their spacing would short."""
    least = STUB + nm(tech.MET4_SPACE)
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x2, low2, high2 in stubs[index + 1:]:
            if net != other and abs(x - x2) < least and low < high2 + least and low2 < high + least:
                raise ValueError(f"met4 stubs of {net} and {other} meet near x = {x / 1000} um")


def spans_of(pins):
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    return spans


def route(canvas, pins, channel_bottom, ends=(None, None), pitch=TRACK):
    """Join each net's pins by met4 stubs to one met3 trunk in the channel: ({net: trunk box}, tracks used,
    {net: exit pad}). ends are the heights where exits down and up stop; pitch is the track pitch."""
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    spans = spans_of(pins)
    placed = tracks(spans)
    trunks, stubs, pads = {}, [], {}
    for net, found in by_net.items():
        y = channel_bottom + TRUNK // 2 + placed[net] * pitch
        low, high = spans[net]
        trunks[net] = (low - OVERHANG, y - TRUNK // 2, high + OVERHANG, y + TRUNK // 2)
        canvas.box(tech.MET3, trunks[net])
        for pin in found:
            if pin.leaving:
                end = ends[0] if pin.leaving == "down" else ends[1] - STUB
                pads[net] = (pin.x - STUB // 2, end, pin.x + STUB // 2, end + STUB)
                bottom, top = sorted((end + STUB // 2, y))
                canvas.box(tech.VIA3, centred(pin.x, y, nm(tech.VIA3_SIZE)))
                canvas.box(tech.MET4, (pin.x - STUB // 2, bottom - STUB // 2, pin.x + STUB // 2, top + STUB // 2))
                stubs.append((net, pin.x, bottom, top))
                continue
            if pin.y is None:
                canvas.box(tech.MET1, centred(pin.x, y, 320, TRUNK))
                stack(canvas, pin.x, y, tech.MET3, (PAD[0], TRUNK))
                pin.y = y
                continue
            if pin.layer == tech.MET1:
                stack(canvas, pin.x, pin.y, tech.MET4)
            elif pin.layer == tech.MET2:
                canvas.box(tech.VIA2, centred(pin.x, pin.y, nm(tech.VIA2_SIZE)))
                canvas.box(tech.MET3, centred(pin.x, pin.y, *PAD))
                canvas.box(tech.VIA3, centred(pin.x, pin.y, nm(tech.VIA3_SIZE)))
            elif pin.layer != tech.MET4:
                raise ValueError(f"pin of {net} on {pin.layer}: only met1, met2 and met4 pins are joined")
            canvas.box(tech.VIA3, centred(pin.x, y, nm(tech.VIA3_SIZE)))
            bottom, top = sorted((pin.y, y))
            canvas.box(tech.MET4, (pin.x - STUB // 2, bottom - STUB // 2, pin.x + STUB // 2, top + STUB // 2))
            stubs.append((net, pin.x, bottom, top))
    check_stubs(stubs)
    return trunks, max(placed.values()) + 1, pads


def two_rows(layout, name, ports, parts, blocks, p_start=None, exits=None):
    """NMOS parts in a row, a routing channel, and PMOS parts in a row inside an n-well ring, all inside a
    substrate ring. Returns (top cell, {port: exit pad box in nm}).

    p_start(n_placed) gives the PMOS row's first x. Each port in exits ({port: "down" or "up"}) gets a met4
    stub from its trunk to beyond the substrate ring. Ports are labelled on their trunks, VDD and VSS on
    their rings."""
    layout.dbu = 0.001
    top = layout.cell(name) or layout.create_cell(name)
    top.clear()
    canvas = Canvas(layout, top)

    # columns: both rows, the n-well ring's VDD stack and the substrate ring's VSS side
    n_placed, n_pins, n_extent = plan_row(blocks, [part for part in parts if part.row == "n"])
    start = p_start(n_placed) if p_start else n_extent[0]
    p_placed, p_pins, p_extent = plan_row(blocks, [part for part in parts if part.row == "p"],
                                          [pin.x for pin in n_pins], start)
    well_sample = guard.guard_ring(layout, "ntap", 1, 1)
    substrate_sample = guard.guard_ring(layout, "ptap", 1, 1)
    well_left = p_extent[0] - MARGIN
    vdd_side = box_nm(well_sample.pins["VDD"][0])
    vdd_pin = Pin("VDD", free_column(well_left + vdd_side[0] + 800, [pin.x for pin in n_pins + p_pins]), None)
    clear_left = min(n_extent[0], well_left + nm(well_sample.cell.dbbox().left)) - MARGIN
    vss_side = box_nm(substrate_sample.pins["VSS"][2])
    vss_pin = Pin("VSS", clear_left + (vss_side[0] + vss_side[2]) // 2, None)
    pins = n_pins + p_pins + [vdd_pin, vss_pin]

    # exits: a free column inside each net's span
    exit_pins = []
    taken = [pin.x for pin in pins]
    spans = spans_of(pins)
    for port, leaving in (exits or {}).items():
        x = free_column(spans[port][0], taken)
        exit_pins.append(Pin(port, x, None, tech.MET4, leaving))
        taken.append(x)
    count = max(tracks(spans_of(pins + exit_pins)).values()) + 1

    # heights: NMOS row, channel, PMOS row in its n-well ring
    channel_bottom = n_extent[3] + CHANNEL
    channel_top = channel_bottom + (count - 1) * TRACK + TRUNK + CHANNEL
    p_row_y = snap_up(channel_top - nm(well_sample.cell.dbbox().bottom) + MARGIN - p_extent[1])
    draw_row(canvas, blocks, n_placed, n_pins, 0)
    draw_row(canvas, blocks, p_placed, p_pins, p_row_y)
    p_extent = moved(p_extent, 0, p_row_y)

    inner = (p_extent[0] - MARGIN, p_extent[1] - MARGIN, p_extent[2] + MARGIN, p_extent[3] + MARGIN)
    well = guard.guard_ring(layout, "ntap", (inner[2] - inner[0]) / 1000, (inner[3] - inner[1]) / 1000)
    top.insert(db.CellInstArray(well.cell.cell_index(), db.Trans(db.Point(inner[0], inner[1]))))
    vdd_pin.y = inner[1] + (vdd_side[1] + vdd_side[3]) // 2
    canvas.box(tech.MET1, centred(vdd_pin.x, vdd_pin.y, 500, 320))

    # substrate ring round everything
    outer_top = inner[1] + nm(well.cell.dbbox().top)
    clear = (clear_left, n_extent[1] - MARGIN, max(n_extent[2], inner[0] + nm(well.cell.dbbox().right)) + MARGIN, outer_top + MARGIN)
    substrate = guard.guard_ring(layout, "ptap", (clear[2] - clear[0]) / 1000, (clear[3] - clear[1]) / 1000)
    top.insert(db.CellInstArray(substrate.cell.cell_index(), db.Trans(db.Point(clear[0], clear[1]))))

    ends = (clear[1] + nm(substrate.cell.dbbox().bottom) - EXIT, clear[1] + nm(substrate.cell.dbbox().top) + EXIT)
    trunks, used, pads = route(canvas, pins + exit_pins, channel_bottom, ends)
    assert used == count

    # port labels
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        x0, y0, x1, y1 = trunks[port]
        canvas.label(tech.MET3, port, x0 + OVERHANG, (y0 + y1) // 2)
    canvas.label(tech.MET1, "VDD", vdd_pin.x, vdd_pin.y)
    canvas.label(tech.MET1, "VSS", vss_pin.x, vss_pin.y)
    return top, pads


def check_names(parts, name):
    names = [part.name for part in parts]
    if len(set(names)) != len(names):
        raise ValueError(f"two parts of the {name} share a name")
