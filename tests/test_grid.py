"""The primitive grid: wrapped cells, their subcircuits and the signoff cell list written from one file."""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import grid, tech

GRID = Path(__file__).parent / "cases" / "primitive_points.toml"
POINTS = grid.load(GRID)


def subcircuit_ports(netlist, name):
    found = re.search(rf"^\.subckt {name} (.*)$", netlist, re.M)
    assert found, f"no subcircuit {name}"
    return found.group(1).split()


def top_labels(cell):
    layout = cell.layout()
    found = set()
    for metal in (tech.MET1, tech.MET2, tech.MET3, tech.MET4):
        index = layout.find_layer(*tech.label_layer(metal))
        if index is not None:
            found |= {text.string for text in db.Texts(cell.shapes(index)).each()}
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("grid")
    return folder, grid.build(GRID, folder)


def test_cell_list_follows_the_grid(built):
    folder, entries = built
    listed = [cell["name"] for cell in tomllib.loads((folder / "grid" / "cells.toml").read_text())["cell"]]
    assert listed == [block.name for _, block in entries]
    assert len(listed) == len(POINTS) == len(set(listed))
    assert all((folder / "gds" / f"{name}.gds").is_file() and (folder / "spice" / f"{name}.spice").is_file()
               for name in listed)


def test_switch_cells_keep_their_wire_resistance(built):
    folder, entries = built
    listed = {cell["name"]: cell for cell in tomllib.loads((folder / "grid" / "cells.toml").read_text())["cell"]}
    kinds = {block.name: kind for kind, block in entries}
    assert any(kind == "switch" for kind in kinds.values())
    for name, cell in listed.items():
        assert cell.get("parasitics") == ("rc" if kinds[name] == "switch" else None), name


def test_own_vss_pieces_are_joined_to_the_ring(built):
    """A switch cell's and a resistor pair's own VSS reach the top cell apart from the ring's."""
    folder, entries = built
    listed = {cell["name"]: cell for cell in tomllib.loads((folder / "grid" / "cells.toml").read_text())["cell"]}
    kinds = {block.name: kind for kind, block in entries}
    assert any(kind == "resistor_pair" for kind in kinds.values())
    for name, cell in listed.items():
        assert cell.get("joined") == (["VSS"] if kinds[name] in ("switch", "resistor_pair") else None), name


def test_a_resistor_pair_sits_in_a_substrate_ring():
    block = grid.wrap(db.Layout(), "resistor_pair", dict(w=1, l=20, segments=2, order="ABBA"))
    assert block.ports == ["A1", "A2", "B1", "B2", "VSS"]
    assert re.search(r"^X1 A1 A2 B1 B2 VSS res_xhigh_po_pair_w1_l20_s2_abba$", block.netlist, re.M)
    rings = [block.layout.cell(index).name for index in block.cell.each_child_cell()]
    assert len(rings) == 2 and "res_xhigh_po_pair_w1_l20_s2_abba" in rings
    assert sum(name.startswith("guard_ptap_") for name in rings) == 1


def test_every_port_is_labelled_in_the_top_cell(built):
    _, entries = built
    for kind, block in entries:
        assert subcircuit_ports(block.netlist, block.name) == block.ports
        assert set(block.ports) <= top_labels(block.cell), block.name
        # a switch's B is its second terminal, not a body
        assert "B" not in block.ports or kind == "switch", block.name


def test_bodies_go_to_their_rings():
    layout = db.Layout()
    nfet = grid.wrap(layout, "device", dict(model="nfet_01v8", w=0.42, l=0.15, fingers=1))
    pfet = grid.wrap(layout, "device", dict(model="pfet_01v8", w=0.42, l=0.15, fingers=1))
    assert nfet.ports == ["D", "G", "S", "VSS"]
    assert pfet.ports == ["D", "G", "S", "VDD", "VSS"]
    assert re.search(r"^X1 D G S VSS nfet_01v8_w0p42_l0p15_f1$", nfet.netlist, re.M)
    assert re.search(r"^X1 D G S VDD pfet_01v8_w0p42_l0p15_f1$", pfet.netlist, re.M)


def test_a_ring_point_holds_a_device_for_lvs():
    block = grid.wrap(db.Layout(), "guard_ring", dict(kind="ntap", width=5, height=3))
    assert block.ports == ["VDD", "D", "G", "S", "VSS"]
    assert re.search(r"^X2 D G S VSS nfet_01v8_w0p42_l0p15_f1$", block.netlist, re.M)


def test_rings_enclose_the_primitive():
    layout = db.Layout()
    block = grid.wrap(layout, "input_pair", dict(model="pfet_01v8", w=0.75, l=2, fingers=4))
    primitive = layout.cell("pfet_01v8_input_pair_w0p75_l2_f4_d1").bbox()
    taps = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.TAP))).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 2
    for ring in rings:
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        assert hole.contains(primitive.p1) and hole.contains(primitive.p2)


@pytest.mark.parametrize("text, reason", [
    ("", "no grid points"),
    ("[[device]\nmodel = 1", "Expected"),
    ("[[nokit_generator]]\nw = 1\n", "unknown generator"),
    ("device = 3\n", "list of"),
])
def test_a_bad_grid_file_is_refused(tmp_path, text, reason):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(Exception, match=reason):
        grid.load(path)


def test_a_missing_grid_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        grid.load(tmp_path / "absent.toml")


def test_two_points_of_one_cell_are_refused(tmp_path):
    path = tmp_path / "points.toml"
    point = '[[device]]\nmodel = "nfet_01v8"\nw = 0.42\nl = 0.15\nfingers = 1\n'
    path.write_text(point + "\n" + point)
    with pytest.raises(ValueError, match="two points"):
        grid.build(path, tmp_path / "out")
