"""The MiM array: netlist lines, names, bad parameters, and the common-centroid pattern read back from the layout."""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import tech
from poise_sigma.primitives import mim

POINTS = tomllib.loads((Path(__file__).parent / "cases" / "primitive_points.toml").read_text())["mim"]
MORE = [dict(ratios=[1, 4], w=10, l=10, rows=5, columns=5),
        dict(ratios=[1, 1], w=6, l=6, rows=6, columns=6, dummies=True),
        dict(ratios=[1, 1, 1, 1], w=12, l=12, rows=4, columns=4),
        dict(ratios=[1, 2], w=9, l=9, rows=3, columns=3, dummies=True),
        dict(ratios=[1, 4], w=8, l=8, rows=4, columns=10),
        dict(ratios=[1], w=6, l=6, rows=2, columns=2, dummies=True)]
LINE = re.compile(r"^X[UD](\d+)_(\d+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


def point_id(entry):
    return "-".join(str(value) for value in entry.values())


def units_of(entry):
    ring = 2 if entry.get("dummies") else 0
    core = entry["rows"] * entry["columns"]
    return core, (entry["rows"] + ring) * (entry["columns"] + ring) - core


@pytest.mark.parametrize("entry", POINTS + MORE, ids=point_id)
def test_one_line_per_unit_top_plate_first(entry):
    layout = db.Layout()
    block = mim.mim_array(layout, **entry)
    lines = [line for line in block.netlist.splitlines() if line.startswith("X")]
    core, dummies = units_of(entry)
    assert len(lines) == core + dummies
    found = {}
    for line in lines:
        match = LINE.match(line)
        assert match, line
        top, bottom, model, w, l = match.groups()[2:]
        assert model == "sky130_fd_pr__cap_mim_m3_1" and bottom == "BOT"
        assert (float(w), float(l)) == (entry["w"], entry["l"])
        assert " m=" not in line
        found[top] = found.get(top, 0) + 1
    share = core // sum(entry["ratios"])
    expected = {f"T{index + 1}": ratio * share for index, ratio in enumerate(entry["ratios"])}
    if dummies:
        expected["DUMMY"] = dummies
    assert found == expected

    # every line is a drawn capm of the unit's size
    capm = list(db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.CAPM))).each())
    assert len(capm) == len(lines)
    size = (round(entry["w"] * 1000), round(entry["l"] * 1000))
    assert all((box.bbox().width(), box.bbox().height()) == size for box in capm)


def test_ports_and_their_metals():
    block = mim.mim_array(db.Layout(), [1, 4], 17.5, 17.5, 4, 5, dummies=True)
    assert block.ports == ["T1", "T2", "BOT", "DUMMY"]
    assert block.layers == {"T1": tech.MET4, "T2": tech.MET4, "BOT": tech.MET3, "DUMMY": tech.MET4}
    assert mim.mim_array(db.Layout(), [1, 1, 2], 9, 9, 4, 4).ports == ["T1", "T2", "T3", "BOT"]
    single = mim.mim_array(db.Layout(), [1], 17.5, 17.5, 1, 3)
    assert single.ports == ["T1", "BOT"] and single.layers == {"T1": tech.MET4, "BOT": tech.MET3}


def test_one_group_is_a_plain_array():
    assert mim.pattern([1], 1, 3) == [[0, 0, 0]]
    assert mim.pattern([1], 3, 3) == [[0] * 3] * 3
    block = mim.mim_array(db.Layout(), [1], 17.5, 17.5, 1, 3)
    assert block.netlist == (".subckt mim_1_w17p5_l17p5_1x3 T1 BOT\n"
                             + "".join(f"XU0_{column} T1 BOT sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5\n"
                                       for column in range(3))
                             + ".ends\n")
    groups, capm = traced_groups(block.cell)
    assert list(groups) == ["T1"] and sorted(groups["T1"]) == sorted(capm) and len(capm) == 3

    # one bus along the row, and one spine, on the left
    assert len(boxes(block.cell, tech.MET5)) == 1
    spine = block.pins["T1"][0]
    assert spine.right < block.pins["BOT"][0].left


def test_name_depends_on_the_parameters_alone():
    base = dict(ratios=[1, 4], w=12, l=8, rows=2, columns=5)
    layout = db.Layout()
    first = mim.mim_array(layout, **base)
    again = mim.mim_array(layout, **base)
    elsewhere = mim.mim_array(db.Layout(), **base)
    assert first.name == again.name == elsewhere.name == "mim_1to4_w12_l8_2x5"
    assert first.cell.cell_index() == again.cell.cell_index() and layout.cells() == 1
    assert first.netlist == elsewhere.netlist
    changes = [dict(ratios=[4, 1]), dict(w=12.5), dict(l=8.5), dict(rows=4), dict(columns=10, rows=1),
               dict(dummies=True)]
    names = {mim.mim_array(db.Layout(), **dict(base, **change)).name for change in changes}
    assert len(names) == len(changes) and first.name not in names


BAD = [
    (dict(w=0.9), "w = 0.9 um is under the kit's least MiM size of 1 um"),
    (dict(l=0.5), "l = 0.5 um is under the kit's least"),
    (dict(w=1.5), "w = 1.5 um is too small .* at least 2.23 um"),
    (dict(l=5.55), "l = 5.55 um is too small .* at least 5.56 um"),
    (dict(ratios=[1, 1, 2], l=8.75), "l = 8.75 um is too small .* at least 8.76 um"),
    (dict(w=6.002), "w = 6.002 um is off the 0.005 um grid"),
    (dict(l="6"), "l must be a length"),
    (dict(ratios=[]), "ratios = \\[\\] must name at least one group"),
    (dict(ratios=[1], l=2.35), "l = 2.35 um is too small .* at least 2.36 um"),
    (dict(ratios=[1, 0]), "ratios = .* positive whole numbers, not 0"),
    (dict(ratios=[4, -1]), "ratios = .* positive whole numbers, not -1"),
    (dict(ratios=[1, 1.5]), "ratios = .* positive whole numbers, not 1.5"),
    (dict(ratios=[1, True]), "ratios = .* positive whole numbers, not True"),
    (dict(ratios="14"), "ratios must be a list"),
    (dict(ratios=[1, 4], rows=2, columns=2), "ratios 1 : 4 can't share 2 x 2 = 4 units"),
    (dict(ratios=[1, 3], rows=2, columns=2), "ratios 1 : 3 on 2 x 2 units give 2 groups an odd count"),
    (dict(ratios=[1, 1, 1], l=9, rows=1, columns=3), "ratios 1 : 1 : 1 on 1 x 3 units give 3 groups an odd count"),
    (dict(ratios=[1, 1], rows=3, columns=2), "ratios 1 : 1 on 3 x 2 units give 2 groups an odd count"),
    (dict(rows=0), "rows must be a whole number of at least 1, not 0"),
    (dict(columns=2.0), "columns must be a whole number"),
    (dict(dummies="yes"), "dummies must be true or false"),
]


@pytest.mark.parametrize("change, message", BAD, ids=[message[:40] for _, message in BAD])
def test_bad_parameters_raise_and_draw_nothing(change, message):
    layout = db.Layout()
    parameters = dict(dict(ratios=[1, 1], w=6, l=6, rows=2, columns=2), **change)
    with pytest.raises(ValueError, match=message):
        mim.mim_array(layout, **parameters)
    assert layout.cells() == 0


def test_good_neighbours_of_the_bad_parameters():
    assert mim.mim_array(db.Layout(), [1, 1], 2.23, 5.56, 2, 2).name == "mim_1to1_w2p23_l5p56_2x2"
    assert mim.mim_array(db.Layout(), [1, 1, 2], 9, 8.76, 4, 4).name == "mim_1to1to2_w9_l8p76_4x4"
    assert mim.mim_array(db.Layout(), [1, 4], 6, 6, 1, 5).name == "mim_1to4_w6_l6_1x5"
    assert mim.mim_array(db.Layout(), [1, 1, 1], 9, 9, 2, 3).name == "mim_1to1to1_w9_l9_2x3"
    assert mim.mim_array(db.Layout(), [1, 4], 6, 6, 3, 5).name == "mim_1to4_w6_l6_3x5"
    assert mim.mim_array(db.Layout(), [1], 2.23, 2.36, 1, 1).name == "mim_1_w2p23_l2p36_1x1"


# common-centroid pattern, read back from the drawn shapes

def boxes(cell, layer):
    layout = cell.layout()
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().each()]


def inside(inner, outer):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def traced_groups(cell):
    """{port: [capm boxes]} by following each met5 bus to the via4 on its labelled met4 spine."""
    layout = cell.layout()
    capm, via4, met4 = boxes(cell, tech.CAPM), boxes(cell, tech.VIA4), boxes(cell, tech.MET4)
    labels = {}
    for text in db.Texts(cell.shapes(layout.layer(*tech.label_layer(tech.MET4)))).each():
        for box in met4:
            if box.contains(text.bbox().center()):
                labels[(box.left, box.bottom, box.right, box.top)] = text.string
    groups = {}
    for bus in boxes(cell, tech.MET5):
        vias = [via for via in via4 if inside(via, bus)]
        ports = {labels.get((box.left, box.bottom, box.right, box.top)) for via in vias for box in met4
                 if inside(via, box) and not any(inside(via, unit) for unit in capm)}
        ports.discard(None)
        assert len(ports) == 1, f"bus {bus} reaches {ports or 'no spine'}"
        port = ports.pop()
        groups.setdefault(port, []).extend(unit for unit in capm if any(inside(via, unit) for via in vias))
    return groups, capm


def centroid_offsets(cell):
    """{port: (dx, dy)} of each group's centroid from the array's centre, in unit pitches."""
    groups, capm = traced_groups(cell)
    array = db.Box()
    for unit in capm:
        array += unit
    first = min(capm, key=lambda box: (box.bottom, box.left))
    pitch_x = min(box.left for box in capm if box.left > first.left) - first.left if len(capm) > 1 else 1
    pitch_y = min((box.bottom for box in capm if box.bottom > first.bottom), default=first.bottom + 1) - first.bottom
    found = {}
    for port, units in groups.items():
        x = sum(unit.center().x for unit in units) / len(units)
        y = sum(unit.center().y for unit in units) / len(units)
        found[port] = ((x - array.center().x) / pitch_x, (y - array.center().y) / pitch_y)
    return found


def common_centroid(cell):
    return all(abs(dx) <= 0.5 and abs(dy) <= 0.5 for dx, dy in centroid_offsets(cell).values())


@pytest.mark.parametrize("entry", POINTS + MORE, ids=point_id)
def test_every_group_is_centred_on_the_drawn_array(entry):
    block = mim.mim_array(db.Layout(), **entry)
    offsets = centroid_offsets(block.cell)
    assert sorted(offsets) == [f"T{index + 1}" for index in range(len(entry["ratios"]))]
    groups, capm = traced_groups(block.cell)
    core, dummies = units_of(entry)
    assert sum(len(units) for units in groups.values()) == core and len(capm) == core + dummies
    assert common_centroid(block.cell), offsets


def test_a_one_sided_pattern_fails_the_centroid_check():
    side_by_side = [[0, 0, 1, 1] for _ in range(4)]
    block = mim.draw(db.Layout(), "mim_side_by_side", side_by_side, 2, 6000, 6000, False)
    offsets = centroid_offsets(block.cell)
    assert offsets["T1"][0] == pytest.approx(-1.0) and offsets["T2"][0] == pytest.approx(1.0)
    assert not common_centroid(block.cell)


def transposed(grid):
    return [list(line) for line in zip(*grid)]


EDGE = [[0, 1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 0, 1, 0, 1]]
PAST = [[0, 1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 0, 0, 1, 1]]


@pytest.mark.parametrize("grid, axis, offset, passes", [
    (EDGE, 0, 0.5, True), (PAST, 0, 0.625, False),
    (transposed(EDGE), 1, 0.5, True), (transposed(PAST), 1, 0.625, False)])
def test_half_a_pitch_is_the_edge_of_the_check(grid, axis, offset, passes):
    block = mim.draw(db.Layout(), "mim_probe", grid, 2, 6000, 6000, False)
    offsets = centroid_offsets(block.cell)
    assert offsets["T1"][axis] == pytest.approx(-offset) and offsets["T2"][axis] == pytest.approx(offset)
    assert common_centroid(block.cell) is passes


@pytest.mark.parametrize("grid, worst", [([[0, 1, 1, 1], [1, 0, 1, 1]], "T1"), ([[1, 0, 0, 0], [0, 1, 0, 0]], "T2")])
def test_the_worst_group_fails_the_check_in_either_order(grid, worst):
    block = mim.draw(db.Layout(), "mim_probe", grid, 2, 6000, 6000, False)
    offsets = centroid_offsets(block.cell)
    other = "T2" if worst == "T1" else "T1"
    assert offsets[worst][0] == pytest.approx(-1.0) and offsets[other][0] == pytest.approx(1 / 3)
    assert not common_centroid(block.cell)


@pytest.mark.parametrize("ratios, rows, columns", [([1, 1], 2, 2), ([1, 4], 4, 5), ([1, 2], 3, 3), ([1, 3], 4, 4),
                                                   ([1, 1, 2], 4, 4), ([2, 3], 1, 5), ([1, 4], 5, 5)])
def test_pattern_pairs_each_unit_with_its_mirror(ratios, rows, columns):
    grid = mim.pattern(ratios, rows, columns)
    assert all(grid[row][column] == grid[rows - 1 - row][columns - 1 - column]
               for row in range(rows) for column in range(columns))
    share = rows * columns // sum(ratios)
    assert [sum(line.count(group) for line in grid) for group in range(len(ratios))] == [r * share for r in ratios]
