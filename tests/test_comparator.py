"""The comparator's netlist, labels and channel router."""

import re

import klayout.db as db
import pytest

from poise_sigma import tech
from poise_sigma import route
from poise_sigma.blocks import comparator

LEAST = route.STUB + round(float(tech.MET4_SPACE) * 1000)


@pytest.fixture(scope="module")
def block():
    return comparator.comparator()


def test_subcircuit_ports_match_labels(block):
    line = re.search(r"^\.subckt comparator (.*)$", block.netlist, re.M).group(1).split()
    assert line == comparator.PORTS
    labels = {text.string for shapes in (block.cell.shapes(index) for index in block.layout.layer_indexes())
              for text in db.Texts(shapes).each()}
    assert set(comparator.PORTS) <= labels


def test_every_part_is_instantiated(block):
    body = block.netlist.split(".subckt comparator")[1]
    assert len(re.findall(r"^X", body, re.M)) == len(comparator.PARTS)


def test_stubs_of_two_nets_just_too_close_fail():
    for stubs in ([("a", 0, 0, 1000), ("b", LEAST - 5, 0, 1000)], [("b", LEAST - 5, 0, 1000), ("a", 0, 0, 1000)]):
        with pytest.raises(ValueError, match="met4 stubs"):
            route.check_stubs(stubs)


def test_stubs_at_their_spacing_pass():
    route.check_stubs([("a", 0, 0, 1000), ("b", LEAST, 0, 1000)])
    route.check_stubs([("a", 0, 0, 1000), ("a", 10, 0, 1000)])


def test_stubs_apart_in_height_pass():
    route.check_stubs([("a", 0, 0, 1000), ("b", 0, 1000 + LEAST, 3000)])


def test_tracks_keep_overlapping_trunks_apart():
    placed = route.tracks({"a": (0, 5000), "b": (4000, 9000), "c": (6000, 8000)})
    assert placed["a"] != placed["b"] and placed["b"] != placed["c"]


def test_tracks_share_only_with_room_between():
    room = round(float(tech.MET3_SPACE) * 1000) + 2 * route.OVERHANG
    assert route.tracks({"a": (0, 1000), "b": (1000 + room + 5, 2000)}) == {"a": 0, "b": 0}
    assert route.tracks({"a": (0, 1000), "b": (1000 + room, 2000)}) == {"a": 0, "b": 1}
    assert route.tracks({"b": (1000 + room, 2000), "a": (0, 1000)}) == {"a": 0, "b": 1}


def test_two_parts_of_one_name_are_refused(monkeypatch):
    with pytest.raises(ValueError, match="share a name"):
        route.check_names(comparator.PARTS + comparator.PARTS[:1], comparator.NAME)
