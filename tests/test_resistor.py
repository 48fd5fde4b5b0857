import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import tech
from poise_sigma.primitives import resistor

POINTS = tomllib.loads((Path(__file__).parent / "cases" / "primitive_points.toml").read_text())["resistor_pair"]
SMALL = [entry for entry in POINTS if entry["l"] < 100]


def case_id(entry):
    return "-".join(str(value) for value in entry.values())


def layer_polygons(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return [db.Region(polygon) for polygon in region.each()]


def touching(region, box):
    return not region.interacting(db.Region(box)).is_empty()


class Sets:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, item):
        while self.parent[item] != item:
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def traced(cell):
    """From the drawn shapes alone: {port: net}, and each segment's x centre with the nets of its two heads.
    Ports labelled on met1 take the net of the met1 under them, those on met2 that of their link."""
    met1 = layer_polygons(cell, tech.MET1)
    met2 = layer_polygons(cell, tech.MET2)
    nets = Sets(len(met1))
    landings = {}
    for via in db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.VIA))).each():
        below = [index for index, region in enumerate(met1) if touching(region, via.bbox())]
        above = [index for index, region in enumerate(met2) if touching(region, via.bbox())]
        assert len(below) == 1 and len(above) == 1, f"via at {via.bbox()} lands on {below} and {above}"
        landings.setdefault(above[0], []).append(below[0])
    for pieces in landings.values():
        for piece in pieces[1:]:
            nets.join(piece, pieces[0])

    def net_at(box):
        found = [index for index, region in enumerate(met1) if touching(region, box)]
        assert len(found) == 1, f"{box} touches met1 pieces {found}"
        return nets.find(found[0])

    segments = []
    for body in db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.POLYRES))).each():
        box = body.bbox()
        bottom = db.Box(box.left, box.bottom - 500, box.right, box.bottom - 400)
        top = db.Box(box.left, box.top + 400, box.right, box.top + 500)
        segments.append((box.center().x, net_at(bottom), net_at(top)))
    labels = {}
    for text in db.Texts(cell.shapes(cell.layout().layer(*tech.label_layer(tech.MET1)))).each():
        point = text.trans.disp
        labels[text.string] = net_at(db.Box(point, point).enlarged(1))
    for text in db.Texts(cell.shapes(cell.layout().layer(*tech.label_layer(tech.MET2)))).each():
        point = text.trans.disp
        found = [index for index, region in enumerate(met2) if touching(region, db.Box(point, point).enlarged(1))]
        assert len(found) == 1 and found[0] in landings, f"{text.string} is on no met2 link"
        labels[text.string] = nets.find(landings[found[0]][0])
    return labels, sorted(segments)


def walk(labels, segments, start, end):
    """The segments met from port start to port end, each head to the next, as (x centre, net beyond it)."""
    net, found, left = labels[start], [], list(segments)
    while net != labels[end] or not found:
        step = [segment for segment in left if net in segment[1:]]
        assert len(step) == 1, f"{len(step)} segments continue the chain at {start} after {found}"
        x, first, second = step[0]
        left.remove(step[0])
        net = second if first == net else first
        found.append((x, net))
    return found


def chain(labels, segments, start, end):
    """The x centres of the segments met from port start to port end."""
    return [x for x, _ in walk(labels, segments, start, end)]


def drawn_order(cell):
    labels, segments = traced(cell)
    a = chain(labels, segments, "A1", "A2")
    b = chain(labels, segments, "B1", "B2")
    dummies = [x for x, first, second in segments if first == second == labels["VSS"]]
    names = {**{x: "A" for x in a}, **{x: "B" for x in b}, **{x: "D" for x in dummies}}
    assert len(names) == len(segments), "a segment belongs to no chain"
    return "".join(names[segment[0]] for segment in segments), a, b


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_one_line_per_segment_with_the_kit_device_and_size(entry):
    block = resistor.resistor_pair(db.Layout(), **entry)
    lines = [line.split() for line in block.netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * entry["segments"] + 2
    assert all(words[4] == "sky130_fd_pr__res_xhigh_po" for words in lines)
    lengths = {"A": entry["l"], "B": entry.get("l_b", entry["l"]), "D": entry["l"]}
    assert all(words[5:] == [f"w={entry['w']:g}", f"l={lengths[words[0][1]]:g}"] for words in lines)
    assert all(words[3] == "VSS" for words in lines)
    assert [words[1:4] for words in lines if words[0].startswith("XD")] == [["VSS"] * 3] * 2
    assert "m=" not in block.netlist
    for name in "AB":
        own = [words for words in lines if words[0].startswith("X" + name)]
        assert len(own) == entry["segments"]
        assert own[0][1] == name + "1" and own[-1][2] == name + "2"
        assert all(first[2] == second[1] for first, second in zip(own, own[1:]))


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_ports_and_pins(entry):
    block = resistor.resistor_pair(db.Layout(), **entry)
    inner = [f"{name}_{k}" for name in "AB" for k in range(1, entry["segments"])] if entry.get("taps") else []
    assert block.ports == ["A1", "A2", "B1", "B2", "VSS"] + inner
    assert all(block.pins[port] for port in block.ports)


@pytest.mark.parametrize("entry", SMALL, ids=[case_id(entry) for entry in SMALL])
def test_drawn_segments_interleave_in_the_asked_order(entry):
    block = resistor.resistor_pair(db.Layout(), **entry)
    order, a, b = drawn_order(block.cell)
    unit = entry["order"]
    expected = (unit * entry["segments"])[:2 * entry["segments"]] if unit == "ABAB" else unit * (entry["segments"] // 2)
    assert order == "D" + expected + "D"
    assert len(a) == len(b) == entry["segments"]


@pytest.mark.parametrize("segments", [2, 4])
def test_abba_centroids_coincide_and_abab_ones_do_not(segments):
    for order, equal in (("ABBA", True), ("ABAB", False)):
        block = resistor.resistor_pair(db.Layout(), 1, 20, segments, order)
        _, a, b = drawn_order(block.cell)
        assert (sum(a) * len(b) == sum(b) * len(a)) is equal, (order, a, b)


def test_the_rin_rfb_pair_is_abba_with_coinciding_centroids():
    block = resistor.resistor_pair(db.Layout(), 5.73, 286.5, 2, "ABBA")
    order, a, b = drawn_order(block.cell)
    assert order == "DABBAD" and sum(a) == sum(b)


def test_the_trimmed_rin_rfb_pair_keeps_its_order_and_centroids():
    layout = db.Layout()
    block = resistor.resistor_pair(layout, 5.73, 283.74, 2, "ABBA", l_b=286.58)
    order, a, b = drawn_order(block.cell)
    assert order == "DABBAD" and sum(a) == sum(b)
    heights = {box.center().x: box.height() for box in body_boxes(block.cell)}
    assert [heights[x] for x in a] == [283740] * 2 and [heights[x] for x in b] == [286580] * 2
    assert sorted(heights.values()).count(283740) == 4


def body_boxes(cell):
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.POLYRES))).each()]


@pytest.mark.parametrize("l_b", [20.2, 19.8])
def test_b_may_be_longer_or_shorter_than_a(l_b):
    layout = db.Layout()
    block = resistor.resistor_pair(layout, 1, 20, 3, "ABAB", l_b=l_b)
    assert block.name == f"res_xhigh_po_pair_w1_l20_lb{l_b:g}_s3_abab".replace(".", "p")
    assert block.ports == ["A1", "A2", "B1", "B2", "VSS"] and block.layers == {}

    # B's own length on its lines, A's on A's and the dummies'
    sizes = {words[0]: words[5:] for words in (line.split() for line in block.netlist.splitlines())
             if words[0].startswith("X")}
    assert {name: size[1] for name, size in sizes.items()} == {
        "XD1": "l=20", "XA1": "l=20", "XA2": "l=20", "XA3": "l=20",
        "XB1": f"l={l_b:g}", "XB2": f"l={l_b:g}", "XB3": f"l={l_b:g}", "XD2": "l=20"}

    # every body from y = 0, and each chain still runs from its port 1 to its port 2
    order, a, b = drawn_order(block.cell)
    assert order == "DABABABD"
    boxes = {box.center().x: box for box in body_boxes(block.cell)}
    assert all(box.bottom == 0 for box in boxes.values())
    assert {boxes[x].height() for x in a} == {20000} and {boxes[x].height() for x in b} == {round(l_b * 1000)}

    # an odd count ends each resistor on a top head, at its own length
    head = float(tech.XHIGH_PO_HEAD)
    assert block.pins["A2"][0].top == pytest.approx(20 + head)
    assert block.pins["B2"][0].top == pytest.approx(l_b + head)
    assert block.pins["B1"][0].bottom == block.pins["A1"][0].bottom == pytest.approx(-head)
    assert all(box.top == pytest.approx(20 + head) for box in block.pins["VSS"])


def test_l_b_equal_to_l_changes_nothing():
    plain = resistor.resistor_pair(db.Layout(), 1, 20, 2, "ABBA")
    for l_b in (20, 20.0, None):
        same = resistor.resistor_pair(db.Layout(), 1, 20, 2, "ABBA", l_b=l_b)
        assert (same.name, same.netlist, same.pins, same.layers) == (plain.name, plain.netlist, plain.pins, {})


# B's top links come within a pitch of A's tracks for lengths up to 1.12 um apart, and move inside B's head
SWEEP = [(20, round(20 + sign * delta / 1000, 3)) for delta in (5, 300, 555, 560, 565, 840, 1115, 1120, 1125, 2840, 4000)
         for sign in (1, -1)] + [(0.51, 0.515), (0.51, 0.81), (0.51, 1.31), (0.51, 2.51), (0.81, 0.51), (1.31, 0.51)]


@pytest.mark.parametrize("segments, order", [(2, "ABBA"), (3, "ABAB"), (4, "ABBA")])
@pytest.mark.parametrize("l, l_b", SWEEP, ids=[f"{l}-{l_b}" for l, l_b in SWEEP])
def test_links_stay_apart_and_land_for_any_l_b(l, l_b, segments, order):
    layout = db.Layout()
    block = resistor.resistor_pair(layout, 1, l, segments, order, l_b=l_b)
    met1 = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.MET1))).merged()
    met2 = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.MET2))).merged()
    via = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.VIA)))
    assert met2.count() == 2 * (segments - 1) + 1
    assert met2.space_check(round(tech.MET2_SPACE * 1000)).is_empty()
    assert (via.sized(round(tech.MET1_VIA_ENCLOSURE * 1000)) - met1).is_empty()
    assert (via.sized(round(tech.MET2_VIA_ENCLOSURE * 1000)) - met2).is_empty()
    _, a, b = drawn_order(block.cell)
    assert len(a) == len(b) == segments


TAPPED = [dict(w=1, l=20, segments=4, order="ABBA"), dict(w=1, l=20, segments=3, order="ABAB", l_b=20.7),
          dict(w=0.69, l=0.51, segments=2, order="ABAB", l_b=3)]


@pytest.mark.parametrize("entry", TAPPED, ids=[case_id(entry) for entry in TAPPED])
def test_taps_are_the_inner_nodes_on_their_met2_links(entry):
    layout = db.Layout()
    block = resistor.resistor_pair(layout, **entry, taps=True)
    count = entry["segments"]
    inner = {name: [f"{name}_{k}" for k in range(1, count)] for name in "AB"}
    assert block.name.endswith("_taps")
    assert block.ports == ["A1", "A2", "B1", "B2", "VSS"] + inner["A"] + inner["B"]
    assert block.layers == {port: tech.MET2 for port in inner["A"] + inner["B"]}

    # in the netlist, A_k joins segment k to segment k + 1
    lines = {words[0]: words[1:3] for words in (line.split() for line in block.netlist.splitlines())
             if words[0].startswith("X")}
    assert block.netlist.splitlines()[0].split()[2:] == block.ports
    for name in "AB":
        for k in range(1, count):
            assert lines[f"X{name}{k}"][1] == lines[f"X{name}{k + 1}"][0] == f"{name}_{k}"

    # in the layout, its label and pin are on the met2 link between the same two segments
    labels, segments = traced(block.cell)
    tracks = [polygon.bbox() for polygon in
              db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.MET2))).merged().each()]
    for name in "AB":
        nets = [net for _, net in walk(labels, segments, f"{name}1", f"{name}2")]
        assert [labels[port] for port in inner[name]] == nets[:-1]
        assert all(block.pins[port][0].to_itype(layout.dbu) in tracks for port in inner[name])
    assert len(set(labels.values())) == len(labels)


def test_a_cut_link_is_found():
    layout = db.Layout()
    block = resistor.resistor_pair(layout, 1, 20, 2, "ABBA")
    block.cell.shapes(layout.layer(*tech.MET2)).clear()
    with pytest.raises(AssertionError, match="lands on"):
        drawn_order(block.cell)
    block.cell.shapes(layout.layer(*tech.VIA)).clear()
    with pytest.raises(AssertionError, match="segments continue the chain"):
        drawn_order(block.cell)


def test_segments_stand_straight_and_share_one_length():
    layout = db.Layout()
    block = resistor.resistor_pair(layout, 2.85, 40, 4, "ABBA")
    bodies = list(db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.POLYRES))).each())
    assert len(bodies) == 10
    assert all(body.is_box() and body.bbox().width() == 2850 and body.bbox().height() == 40000 for body in bodies)
    polys = list(db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.POLY))).merged().each())
    assert len(polys) == 10 and all(poly.is_box() for poly in polys)


BAD = [
    (dict(w=0.3, l=10, segments=2), "w"),
    (dict(w=6, l=10, segments=2), "w"),
    (dict(w=1.0025, l=10, segments=2), "w"),
    (dict(w="wide", l=10, segments=2), "w"),
    (dict(w=1, l=0.5, segments=2), "l"),
    (dict(w=1, l=10.0025, segments=2), "l"),
    (dict(w=1, l=10, segments=0), "segments"),
    (dict(w=1, l=10, segments=2.0), "segments"),
    (dict(w=1, l=10, segments=3, order="ABBA"), "segments"),
    (dict(w=1, l=10, segments=2, order="AABB"), "order"),
    (dict(w=1, l=10, segments=2, l_b=0.505), "l_b"),
    (dict(w=1, l=10, segments=2, l_b=10.0025), "l_b"),
    (dict(w=1, l=10, segments=2, l_b="long"), "l_b"),
    (dict(w=1, l=10, segments=2, l_b=float("nan")), "l_b"),
    (dict(w=1, l=10, segments=2, l_b=True), "l_b"),
    (dict(w=1, l=10, segments=2, taps="yes"), "taps"),
    (dict(w=1, l=10, segments=2, taps=1), "taps"),
    (dict(w=1, l=10, segments=1, order="ABAB", taps=True), "taps"),
]


@pytest.mark.parametrize("parameters, named", BAD, ids=[f"{named}-{index}" for index, (_, named) in enumerate(BAD)])
def test_bad_parameters_raise_and_write_nothing(parameters, named, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    layout = db.Layout()
    with pytest.raises(ValueError, match=rf"\b{named}\b"):
        resistor.resistor_pair(layout, **parameters)
    assert layout.cells() == 0
    assert not any(tmp_path.iterdir())


def test_least_legal_sizes_are_accepted():
    block = resistor.resistor_pair(db.Layout(), 0.35, 0.51, 1, "ABAB")
    assert block.name == "res_xhigh_po_pair_w0p35_l0p51_s1_abab"
    block = resistor.resistor_pair(db.Layout(), 0.35, 10, 2, "ABAB", l_b=0.51, taps=True)
    assert block.name == "res_xhigh_po_pair_w0p35_l10_lb0p51_s2_abab_taps"


def test_names_differ_with_every_parameter():
    layout = db.Layout()
    names = {resistor.resistor_pair(layout, *point).name for point in
             [(1, 20, 2, "ABBA"), (1.41, 20, 2, "ABBA"), (1, 21, 2, "ABBA"), (1, 20, 4, "ABBA"), (1, 20, 2, "ABAB"),
              (1, 20, 2, "ABBA", 20.5), (1, 20, 2, "ABBA", 21), (1, 20, 2, "ABBA", None, True),
              (1, 20, 2, "ABBA", 21, True)]}
    assert len(names) == 9
    assert all(re.fullmatch(r"res_xhigh_po_pair_w[0-9p]+_l[0-9p]+(_lb[0-9p]+)?_s\d+_ab(ab|ba)(_taps)?", name)
               for name in names)
