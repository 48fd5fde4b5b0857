"""Arrays of equal MiM unit capacitors in a common-centroid pattern."""

import math
import numbers

from .. import shapes, tech
from ..block import Block
from ..shapes import Canvas, dbox, name_part, nm, on_grid, snap_down, snap_up, um_text

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# spans derived from the rules, in nm
GAP = nm(tech.CAPM_SPACE)
SHEET = 500        # met3 beyond the outermost capm
CLEAR = 500        # from the met3 sheet to the nearest spine
VIA3 = nm(tech.VIA3_SIZE)
VIA3_PITCH = VIA3 + nm(tech.VIA3_SPACE)
VIA4 = nm(tech.VIA4_SIZE)
BUS = nm(tech.MET5_WIDTH)
BUS_PITCH = BUS + nm(tech.MET5_SPACE)
SPINE = BUS
SPINE_PITCH = SPINE + nm(tech.MET4_SPACE)

# Buses of neighbouring rows face each other across the gap, so each keeps this far inside its row.
INSET = snap_up(-(-(nm(tech.MET5_SPACE) - GAP) // 2))

# The pad of a working unit holds a via4 to its bus on the left and a 2 x 2 block of via3 to the
# capm on the right. Magic reads each as a contact grown by its enclosure, and two contacts can't
# share a place on met4, so the grown via3 block keeps CONTACT_CLEAR from the grown via4.
CONTACT_CLEAR = 200
PAD_HEIGHT = VIA4 + 2 * nm(tech.MET4_VIA4_ENCLOSURE)
VIA4_AT = nm(tech.MET4_VIA4_ENCLOSURE)
BLOCK = 2 * VIA3 + nm(tech.VIA3_SPACE)
BLOCK_AT = (PAD_HEIGHT + CONTACT_CLEAR + nm(tech.MET3_VIA3_ENCLOSURE), (PAD_HEIGHT - BLOCK) // 2)
BLOCK_MARGIN = 90  # met4 beyond the via3 block, over m4.3
PAD_WIDTH = BLOCK_AT[0] + BLOCK + BLOCK_MARGIN

# A dummy's via3 block sits under the dummy ring's met4, which is as wide as a pad.
LOOP = PAD_HEIGHT

# The least unit that holds a pad with its via3 inside capm.4; the least length also depends on
# the number of buses that cross each row.
LEAST_WIDTH = max(nm(tech.CAPM_WIDTH), PAD_WIDTH + 2 * max(0, nm(tech.CAPM_VIA3_ENCLOSURE) - BLOCK_MARGIN))

assert BUS >= VIA4 + 2 * nm(tech.MET5_VIA4_ENCLOSURE)
assert SPINE >= VIA4 + 2 * nm(tech.MET4_VIA4_ENCLOSURE)
assert BLOCK_AT[1] >= nm(tech.MET4_VIA3_ENCLOSURE) and BLOCK_MARGIN >= nm(tech.MET4_VIA3_ENCLOSURE)
assert (LOOP - BLOCK) // 2 >= nm(tech.MET4_VIA3_ENCLOSURE)
assert SHEET >= nm(tech.MET3_CAPM_ENCLOSURE)
assert GAP >= nm(tech.MET4_SPACE) and PAD_HEIGHT * PAD_WIDTH >= round(tech.MET4_AREA * 1e6)


def least_length(groups):
    """The least unit length in nm under one bus per group."""
    return max(nm(tech.CAPM_WIDTH), groups * BUS_PITCH - nm(tech.MET5_SPACE) + 2 * INSET, PAD_HEIGHT)


def check_length(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if value < tech.CAPM_WIDTH - 1e-9:
        raise ValueError(f"{name} = {value} um is under the kit's least MiM size of "
                         f"{float(tech.CAPM_WIDTH):g} um (capm.1)")
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")
    if nm(value) < least:
        raise ValueError(f"{name} = {value} um is too small for the unit's pad and buses; it must be at least "
                         f"{um_text(least / 1000)} um")


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")


def check_ratios(ratios):
    if isinstance(ratios, (str, bytes)) or not isinstance(ratios, (list, tuple)):
        raise ValueError(f"ratios must be a list of whole numbers, not {ratios!r}")
    if not ratios:
        raise ValueError(f"ratios = {list(ratios)} must name at least one group")
    for value in ratios:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
            raise ValueError(f"ratios = {list(ratios)} must hold positive whole numbers, not {value!r}")


def counts(ratios, rows, columns):
    """Units of each group in a rows x columns core."""
    total = rows * columns
    if total % sum(ratios):
        raise ValueError(f"ratios {' : '.join(map(str, ratios))} can't share {rows} x {columns} = {total} units; "
                         f"the count must be a multiple of {sum(ratios)}")
    return [ratio * (total // sum(ratios)) for ratio in ratios]


def pattern(ratios, rows, columns):
    """Group of each core unit, bottom row first, symmetric about the centre point.

    Each unit pairs with its mirror through the centre, and both go to one group, so every group's
    centroid is the centre. Pairs are dealt out from the centre outwards, each to the group furthest
    behind its share, and a group takes the pair within one pitch of the innermost free radius that
    lies furthest from its own units, which spreads every group over the whole array."""
    needed = counts(ratios, rows, columns)
    odd = [group for group, count in enumerate(needed) if count % 2]
    centre_cell = rows % 2 == 1 and columns % 2 == 1
    if len(odd) != (1 if centre_cell else 0):
        raise ValueError(f"ratios {' : '.join(map(str, ratios))} on {rows} x {columns} units give "
                         f"{len(odd)} groups an odd count; a common-centroid pattern of this size holds "
                         f"{'exactly one, in the centre cell' if centre_cell else 'none'}")

    grid = [[None] * columns for _ in range(rows)]
    placed = [[] for _ in needed]
    if centre_cell:
        grid[rows // 2][columns // 2] = odd[0]
        placed[odd[0]].append((rows // 2, columns // 2))
    free = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                radius = math.hypot(row - (rows - 1) / 2, column - (columns - 1) / 2)
                free.append((radius, (row, column), mirror))
    free.sort()

    share = [count // 2 for count in needed]
    dealt = [0] * len(needed)
    total = len(free)
    for index in range(total):
        behind = [share[group] * (index + 1) / total - dealt[group] if dealt[group] < share[group] else -math.inf
                  for group in range(len(needed))]
        group = behind.index(max(behind))
        innermost = free[0][0]

        def distance(pair):
            cells = pair[1:]
            return min((math.dist(cell, other) for cell in cells for other in placed[group]), default=math.inf)

        near = [pair for pair in free if pair[0] <= innermost + 1 + 1e-9]
        chosen = max(near, key=distance)
        free.remove(chosen)
        dealt[group] += 1
        for row, column in chosen[1:]:
            grid[row][column] = group
            placed[group].append((row, column))
    return grid


def mim_array(layout, ratios, w, l, rows, columns, dummies=False):
    """Unit capacitors of w x l um in groups of the given ratios, rows x columns of them, with an optional
    ring of dummy units: ports T1 ... Tn (each group's top plate), BOT and, with dummies, DUMMY."""
    check_ratios(ratios)
    check_length("w", w, LEAST_WIDTH)
    check_length("l", l, least_length(len(ratios)))
    check_count("rows", rows)
    check_count("columns", columns)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be true or false, not {dummies!r}")
    assignment = pattern(ratios, rows, columns)
    shapes.dbu_steps(layout)
    name = (f"mim_{'to'.join(map(str, ratios))}_w{name_part(w)}_l{name_part(l)}_{rows}x{columns}"
            + ("_ring" if dummies else ""))
    return draw(layout, name, assignment, len(ratios), nm(w), nm(l), dummies)


def draw(layout, name, assignment, groups, width, length, dummies):
    """The array for a given assignment of core units to groups, in nm; mim_array checks its parameters."""
    ring = 1 if dummies else 0
    rows, columns = len(assignment), len(assignment[0])
    all_rows, all_columns = rows + 2 * ring, columns + 2 * ring
    pitch_x, pitch_y = width + GAP, length + GAP
    stack = groups * BUS_PITCH - nm(tech.MET5_SPACE)
    first_bus = snap_down((length - stack) // 2) + BUS // 2

    def origin(row, column):
        return column * pitch_x, row * pitch_y

    def centre(row, column):
        x, y = origin(row, column)
        return x + snap_down(width // 2), y + snap_down(length // 2)

    def bus_y(row, group):
        return origin(row, 0)[1] + first_bus + group * BUS_PITCH

    units = []  # (row, column, port) over the whole array, dummies included
    for row in range(all_rows):
        for column in range(all_columns):
            core = (row - ring, column - ring)
            inside = 0 <= core[0] < rows and 0 <= core[1] < columns
            port = f"T{assignment[core[0]][core[1]] + 1}" if inside else "DUMMY"
            units.append((row, column, port))

    right = all_columns * pitch_x - GAP
    top = all_rows * pitch_y - GAP
    sheet = (-SHEET, -SHEET, right + SHEET, top + SHEET)
    # T1, T3, ... take their spines on the left and T2, T4, ... on the right, which shortens the run
    # of neighbouring buses side by side and the coupling between groups with it.
    spines, buses = {}, []
    for group in range(groups):
        port = f"T{group + 1}"
        left = group % 2 == 0
        offset = CLEAR + (group // 2) * SPINE_PITCH
        if left:
            spine_x = (sheet[0] - offset - SPINE, sheet[0] - offset)
        else:
            spine_x = (sheet[2] + offset, sheet[2] + offset + SPINE)
        ys = []
        for row in range(all_rows):
            columns_here = [column for r, column, p in units if r == row and p == port]
            if not columns_here:
                continue
            y = bus_y(row, group)
            ys.append(y)
            end = min(columns_here) if not left else max(columns_here)
            pad_x = origin(row, end)[0] + snap_down((width - PAD_WIDTH) // 2)
            via_x = pad_x + VIA4_AT
            x0, x1 = (spine_x[0], pad_x + PAD_WIDTH) if left else (via_x - nm(tech.MET5_VIA4_ENCLOSURE), spine_x[1])
            buses.append((port, spine_x, (x0, y - BUS // 2, x1, y + BUS // 2)))
        spines[port] = (spine_x[0], min(ys) - BUS // 2, spine_x[1], max(ys) + BUS // 2)

    loop = []
    if dummies:
        left_x, bottom_y = centre(0, 0)
        right_x, top_y = centre(all_rows - 1, all_columns - 1)
        half = LOOP // 2
        loop = [(left_x - half, bottom_y - half, right_x + half, bottom_y + half),
                (left_x - half, top_y - half, right_x + half, top_y + half),
                (left_x - half, bottom_y - half, left_x + half, top_y + half),
                (right_x - half, bottom_y - half, right_x + half, top_y + half)]

    pins = {f"T{group + 1}": [spines[f"T{group + 1}"]] for group in range(groups)}
    pins["BOT"] = [(sheet[0], sheet[1], sheet[2], 0)]
    layers = {port: tech.MET4 for port in pins}
    layers["BOT"] = tech.MET3
    if dummies:
        gap_x = origin(0, 0)[0] + width
        pins["DUMMY"] = [(gap_x, loop[0][1], gap_x + GAP, loop[0][3])] + loop
        layers["DUMMY"] = tech.MET4
    ports = list(pins)

    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell)
        canvas.box(tech.MET3, sheet)

        # units: capm, then the pad of a working unit or the via3 block of a dummy
        for row, column, port in units:
            x, y = origin(row, column)
            canvas.box(tech.CAPM, (x, y, x + width, y + length))
            if port == "DUMMY":
                cx, cy = centre(row, column)
                via3_block(canvas, cx - BLOCK // 2, cy - BLOCK // 2)
                continue
            group = int(port[1:]) - 1
            pad_x = x + snap_down((width - PAD_WIDTH) // 2)
            pad_y = bus_y(row, group) - PAD_HEIGHT // 2
            canvas.box(tech.MET4, (pad_x, pad_y, pad_x + PAD_WIDTH, pad_y + PAD_HEIGHT))
            canvas.box(tech.VIA4, (pad_x + VIA4_AT, pad_y + VIA4_AT, pad_x + VIA4_AT + VIA4, pad_y + VIA4_AT + VIA4))
            via3_block(canvas, pad_x + BLOCK_AT[0], pad_y + BLOCK_AT[1])

        # buses on met5, each dropping onto its group's spine
        for port, spine_x, box in buses:
            canvas.box(tech.MET5, box)
            cx, cy = (spine_x[0] + spine_x[1]) // 2, (box[1] + box[3]) // 2
            canvas.box(tech.VIA4, (cx - VIA4 // 2, cy - VIA4 // 2, cx + VIA4 // 2, cy + VIA4 // 2))
        for box in spines.values():
            canvas.box(tech.MET4, box)
        for box in loop:
            canvas.box(tech.MET4, box)

        for port in ports:
            x0, y0, x1, y1 = pins[port][0]
            canvas.label(layers[port], port, snap_down((x0 + x1) // 2), snap_down((y0 + y1) // 2))

    size = f"w={um_text(width / 1000)} l={um_text(length / 1000)}"
    lines = [f".subckt {name} {' '.join(ports)}"]
    for row, column, port in units:
        kind = "D" if port == "DUMMY" else "U"
        lines.append(f"X{kind}{row}_{column} {port} BOT {MODEL} {size}")
    lines.append(".ends")
    return Block(name, cell, ports, "\n".join(lines) + "\n",
                 {port: [dbox(box) for box in boxes] for port, boxes in pins.items()}, layers=layers, layout=layout)


def via3_block(canvas, x, y):
    for dx in (0, VIA3_PITCH):
        for dy in (0, VIA3_PITCH):
            canvas.box(tech.VIA3, (x + dx, y + dy, x + dx + VIA3, y + dy + VIA3))
