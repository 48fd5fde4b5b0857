import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import ngspice, tech
from poise_sigma.primitives import mos, switch

POINTS = tomllib.loads((Path(__file__).parent / "cases" / "primitive_points.toml").read_text())["switch"]
CONTROL = {"nmos": "OFF", "pmos": "ON", "tgate": "ON"}


def case_id(entry):
    return "-".join(str(value) for value in entry.values())


def subcircuits(netlist):
    """{name: (ports, instance lines)} in the order written."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends$", netlist, re.M | re.S):
        found[match.group(1)] = (match.group(2).split(), [line for line in match.group(3).splitlines() if line])
    return found


def top_labels(cell):
    layout = cell.layout()
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.MET1))).merged()
    labels = {}
    for text in db.Texts(cell.shapes(layout.layer(*tech.label_layer(tech.MET1)))).each():
        point = text.trans.disp
        labels[text.string] = not met1.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
    return labels


def layer_region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_ports_match_labels_on_met1(entry, tmp_path):
    block = switch.switch(db.Layout(), **entry)
    block.write(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{block.name}.gds"))

    assert block.ports == ["A", "B", CONTROL[entry["kind"]], "VDD", "VSS"]
    assert subcircuits(block.netlist)[block.name][0] == block.ports
    assert list(subcircuits(block.netlist))[-1] == block.name
    labels = top_labels(layout.top_cell())
    assert layout.top_cell().name == block.name
    assert set(labels) == set(block.ports)
    assert all(labels.values()), labels


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_every_port_has_met1_pins(entry):
    layout = db.Layout()
    block = switch.switch(layout, **entry)
    met1 = layer_region(block.cell, tech.MET1)
    assert set(block.pins) == set(block.ports)
    for port, boxes in block.pins.items():
        assert boxes, port
        for box in boxes:
            assert (db.Region(box.to_itype(layout.dbu)) - met1).is_empty(), f"{port} pin {box} is not all met1"


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_routing_stays_on_li1_met1_and_met2(entry):
    block = switch.switch(db.Layout(), **entry)
    for layer in (tech.VIA2, tech.MET3, tech.VIA3, tech.MET4):
        assert layer_region(block.cell, layer).is_empty(), layer


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_one_line_per_finger_with_model_and_size(entry):
    block = switch.switch(db.Layout(), **entry)
    found = subcircuits(block.netlist)
    ports, instances = found[block.name]
    assert "m=" not in block.netlist
    drive = entry.get("drive", 1)
    size = f"w={entry['w']:g} l={entry['l']:g}"
    wanted = {"inverter_n": ("sky130_fd_pr__nfet_01v8", "w=0.42 l=0.15", drive),
              "inverter_p": ("sky130_fd_pr__pfet_01v8", "w=0.84 l=0.15", drive)}
    if entry["kind"] in ("nmos", "tgate"):
        wanted["switch_n"] = (tech.device(entry["model"]).model, size, entry["fingers"])
    if entry["kind"] in ("pmos", "tgate"):
        wanted["switch_p"] = ("sky130_fd_pr__pfet_01v8", size, entry["fingers"])

    assert sorted(line.split()[0] for line in instances) == sorted(f"X{part}" for part in wanted)
    for line in instances:
        part, *nets, subcircuit = line.split()
        model, dimensions, count = wanted[part[1:]]
        fingers = found[subcircuit][1]
        assert len(fingers) == count, part
        assert all(finger.split()[5] == model and finger.endswith(dimensions) for finger in fingers), part


@pytest.mark.parametrize("kind, model, nets", [
    ("nmos", "nfet_01v8_lvt", {"switch_n": "A drive B VSS", "inverter_n": "drive OFF VSS VSS",
                               "inverter_p": "drive OFF VDD VDD"}),
    ("pmos", "pfet_01v8", {"switch_p": "A drive B VDD", "inverter_n": "drive ON VSS VSS",
                           "inverter_p": "drive ON VDD VDD"}),
    ("tgate", "nfet_01v8", {"switch_n": "A ON B VSS", "switch_p": "A drive B VDD",
                            "inverter_n": "drive ON VSS VSS", "inverter_p": "drive ON VDD VDD"}),
])
def test_gates_and_bodies(kind, model, nets):
    block = switch.switch(db.Layout(), kind, model, 1, 0.15, 2)
    instances = subcircuits(block.netlist)[block.name][1]
    assert {line.split()[0][1:]: " ".join(line.split()[1:-1]) for line in instances} == nets


SENSE = """* switch sense
.include cells.spice
VDD vdd 0 1.8
VSS vss 0 0
VCONTROL control 0 0
VA a 0 0.9
VB b 0 0.89
XDUT a b control vdd vss NAME
.control
op
let resistance_ohm = 0.01 / i(vb)
print resistance_ohm
alter vcontrol dc = 1.8
op
let resistance_ohm = 0.01 / i(vb)
print resistance_ohm
.endc
.end
"""


@pytest.mark.parametrize("kind, model", [("nmos", "nfet_01v8_lvt"), ("pmos", "pfet_01v8"), ("tgate", "nfet_01v8")])
def test_conducts_only_when_its_control_says_so(kind, model, tmp_path):
    """OFF low turns an nmos cell on; ON high turns a pmos or tgate cell on. Mid-rail, 5 um, tt at 27 C."""
    block = switch.switch(db.Layout(), kind, model, 5, 0.15, 1)
    cells = tmp_path / "cells.spice"
    cells.write_text(block.netlist)
    deck = tmp_path / "sense.sp"
    deck.write_text(SENSE.replace("NAME", block.name))
    low, high = ngspice.run(deck, cells, tmp_path / "run")["resistance_ohm"]
    on, off = (low, high) if kind == "nmos" else (high, low)
    assert 0 < on < 20e3
    assert off > 1e6 or off < 0


def test_lvtn_covers_every_lvt_gate_and_no_other():
    layout = db.Layout()
    block = switch.switch(layout, "tgate", "nfet_01v8_lvt", 5, 0.15, 2)
    gates = layer_region(block.cell, tech.DIFF) & layer_region(block.cell, tech.POLY)
    lvtn = layer_region(block.cell, tech.LVTN)
    covered = gates.interacting(lvtn)
    enclosure = round(tech.LVTN_GATE_ENCLOSURE / layout.dbu)

    assert covered.count() == 2
    assert (covered.sized(enclosure) - lvtn).is_empty()
    assert lvtn.width_check(round(tech.LVTN_WIDTH / layout.dbu)).is_empty()
    others = gates - covered
    assert others.count() == 4
    assert lvtn.separation_check(others, round(tech.LVTN_FET_END_SPACE / layout.dbu)).is_empty()
    assert layer_region(switch.switch(db.Layout(), "tgate", "nfet_01v8", 5, 0.15, 2).cell, tech.LVTN).is_empty()


def test_an_lvt_device_alone():
    layout = db.Layout()
    block = mos.device(layout, model="nfet_01v8_lvt", w=0.42, l=0.15, fingers=2)
    assert block.name == "nfet_01v8_lvt_w0p42_l0p15_f2"
    assert re.search(r"^X1 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15$", block.netlist, re.M)
    assert not layer_region(block.cell, tech.LVTN).is_empty()


@pytest.mark.parametrize("entry", POINTS, ids=[case_id(entry) for entry in POINTS])
def test_name_depends_on_parameters_alone(entry):
    layout = db.Layout()
    first = switch.switch(layout, **entry)
    count = layout.cells()
    again = switch.switch(layout, **entry)
    elsewhere = switch.switch(db.Layout(), **entry)

    assert first.name == again.name == elsewhere.name
    assert again.cell.cell_index() == first.cell.cell_index()
    assert layout.cells() == count
    assert first.netlist == again.netlist == elsewhere.netlist
    assert first.pins == again.pins == elsewhere.pins


def test_names_differ_with_every_parameter():
    layout = db.Layout()
    base = dict(kind="nmos", model="nfet_01v8", w=1, l=0.15, fingers=2, drive=1)
    changes = [{}, {"kind": "tgate"}, {"model": "nfet_01v8_lvt"}, {"w": 2}, {"l": 0.3}, {"fingers": 3}, {"drive": 2},
               {"kind": "pmos", "model": "pfet_01v8"}]
    names = [switch.switch(layout, **(base | change)).name for change in changes]
    assert len(set(names)) == len(names)
    assert names[0] == "switch_nmos_nfet_01v8_w1_l0p15_f2_d1"


BAD = [
    (dict(kind="nokit", model="nfet_01v8", w=1, l=0.15, fingers=1), "kind"),
    (dict(kind="nmos", model="pfet_01v8", w=1, l=0.15, fingers=1), "model"),
    (dict(kind="tgate", model="pfet_01v8", w=1, l=0.15, fingers=1), "model"),
    (dict(kind="pmos", model="nfet_01v8", w=1, l=0.15, fingers=1), "model"),
    (dict(kind="pmos", model="nfet_01v8_lvt", w=1, l=0.15, fingers=1), "model"),
    (dict(kind="nmos", model="nokit_nfet", w=1, l=0.15, fingers=1), "model"),
    (dict(kind="nmos", model="nfet_01v8", w=0.415, l=0.15, fingers=1), "w"),
    (dict(kind="nmos", model="nfet_01v8_lvt", w=0.36, l=0.15, fingers=1), "w"),
    (dict(kind="tgate", model="nfet_01v8_lvt", w=0.415, l=0.15, fingers=1), "w"),
    (dict(kind="pmos", model="pfet_01v8", w=1, l=0.145, fingers=1), "l"),
    (dict(kind="nmos", model="nfet_01v8_lvt", w=1, l=20.005, fingers=1), "l"),
    (dict(kind="nmos", model="nfet_01v8", w=1.0025, l=0.15, fingers=1), "w"),
    (dict(kind="tgate", model="nfet_01v8", w=1, l=0.1525, fingers=1), "l"),
    (dict(kind="nmos", model="nfet_01v8", w=1, l=0.15, fingers=0), "fingers"),
    (dict(kind="nmos", model="nfet_01v8", w=1, l=0.15, fingers=1.0), "fingers"),
    (dict(kind="tgate", model="nfet_01v8", w=1, l=0.15, fingers=1, drive=0), "drive"),
    (dict(kind="pmos", model="pfet_01v8", w=1, l=0.15, fingers=1, drive=True), "drive"),
]


@pytest.mark.parametrize("parameters, named", BAD, ids=[f"{named}-{index}" for index, (_, named) in enumerate(BAD)])
def test_bad_parameters_raise_and_write_nothing(parameters, named, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    layout = db.Layout()
    with pytest.raises(ValueError, match=rf"\b{named}\b"):
        switch.switch(layout, **parameters)
    assert layout.cells() == 0
    assert not any(tmp_path.iterdir())


def test_least_legal_sizes_are_accepted():
    layout = db.Layout()
    for kind, model in (("nmos", "nfet_01v8_lvt"), ("pmos", "pfet_01v8"), ("tgate", "nfet_01v8")):
        assert switch.switch(layout, kind, model, 0.42, 0.15, 1).name
    assert switch.switch(layout, "nmos", "nfet_01v8_lvt", 1, 20, 1).name
