"""The converter's layout: labels in the top cell, the switch and MiM counts, and the ring lists' parts."""

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import rings, tech
from poise_sigma.block import subcircuits
from poise_sigma.blocks import converter, phases

BLOCKS = Path(converter.__file__).resolve().parent
METALS = [tech.LI1, tech.MET1, tech.MET2, tech.MET3, tech.MET4, tech.MET5]


@pytest.fixture(scope="module")
def block():
    return converter.converter()


def top_labels(block):
    """{text: [(metal, x, y)]} of the labels in the top cell itself, with the metal each is written for."""
    found = {}
    for metal in METALS:
        index = block.layout.find_layer(*tech.label_layer(metal))
        if index is None:
            continue
        for text in db.Texts(block.cell.shapes(index)).each():
            found.setdefault(text.string, []).append((metal, text.x, text.y))
    return found


def on_its_metal(block, metal, x, y):
    index = block.layout.find_layer(*metal)
    drawn = db.Region(block.cell.begin_shapes_rec(index))
    return drawn.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() > 0


def test_ports_in_order_and_labelled_on_metal(block):
    line = re.search(r"^\.subckt converter (.*)$", block.netlist, re.M).group(1).split()
    assert line == converter.PORTS == ["CLK", "VIN", "VOUT", "VSS"]
    labels = top_labels(block)
    for port in converter.PORTS:
        assert port in labels, f"{port} has no label in the top cell"
        assert all(on_its_metal(block, *place) for place in labels[port]), f"{port}'s label lies on no metal"


def test_inner_nets_labelled_for_the_bench(block):
    labels = top_labels(block)
    inner = ["bias_n", "bias_p"]
    for index in range(converter.STAGES):
        inner += [f"clock_{index}", f"phase1_{index}", f"phase1_b_{index}", f"phase2_b_{index}"]
    for net in inner:
        assert net in labels, f"{net} has no label in the top cell"
        assert all(on_its_metal(block, *place) for place in labels[net]), f"{net}'s label lies on no metal"


def test_no_multiplier(block):
    assert not re.search(r"\bm\s*=", block.netlist, re.I)


def units(netlist, name, memo=None):
    """{subcircuit kind: count} under one instance of subcircuit name, the hierarchy expanded."""
    memo = {} if memo is None else memo
    if name not in memo:
        bodies = {definition.split()[1]: definition for definition in subcircuits(netlist)}
        counts = {}
        for line in bodies[name].split("\n")[1:-1]:
            kind = [word for word in line.split() if "=" not in word][-1]
            if kind in bodies:
                for inner, count in units(netlist, kind, memo).items():
                    counts[inner] = counts.get(inner, 0) + count
            counts[kind] = counts.get(kind, 0) + 1
        memo[name] = counts
    return memo[name]


def test_sixteen_switch_cells_and_ninety_six_mim_units(block):
    counts = units(block.netlist, converter.NAME)
    switches = sum(count for kind, count in counts.items() if kind.startswith("switch_"))
    assert switches == converter.STAGES * 4 == 16
    assert counts[converter.STAGE] == converter.STAGES
    assert counts["sky130_fd_pr__cap_mim_m3_1"] == 4 * 16 + 32

    # the layout holds as many: switch cells placed, and capm units drawn
    placed = 0
    found = block.cell.begin_instances_rec()
    while not found.at_end():
        placed += found.inst_cell().name.startswith("switch_")
        found.next()
    assert placed == 16
    capm = db.Region(block.cell.begin_shapes_rec(block.layout.find_layer(*tech.CAPM)))
    assert capm.merged().count() == 4 * 16 + 32


@pytest.mark.parametrize("name, draw", [("phase_first", phases.phase_first), ("phase_delayed", phases.phase_delayed),
                                        ("converter_stage", converter.stage_block),
                                        ("converter", converter.converter)])
def test_every_part_of_each_ring_list_exists(name, draw):
    drawn = draw()
    devices = rings.find_devices(drawn.layout, drawn.cell)
    listed = tomllib.loads((BLOCKS / f"{name}.rings.toml").read_text())["ring"]
    for ring in listed:
        missing = [device for device in ring["devices"] if device not in devices or devices[device].is_empty()]
        assert not missing, f"ring {ring['name']} of {name} lists {missing}, which the layout does not hold"


@pytest.mark.parametrize("name", [phases.FIRST, phases.DELAYED])
def test_every_part_of_a_slice_is_in_its_rings(name):
    table = tomllib.loads((BLOCKS / f"{name}.rings.toml").read_text())
    listed = {ring["kind"]: ring["devices"] for ring in table["ring"]}
    parts = phases.PARTS[name]
    assert sorted(listed["ptap"]) == sorted(part.name for part in parts)
    assert sorted(listed["ntap"]) == sorted(part.name for part in parts if part.row == "p")
