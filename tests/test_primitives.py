import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from poise_sigma import tech
from poise_sigma.primitives import GENERATORS, guard, mos

POINTS = tomllib.loads((Path(__file__).parent / "cases" / "primitive_points.toml").read_text())
CASES = [(kind, entry) for kind, entries in POINTS.items() for entry in entries]
MOS_CASES = [case for case in CASES if case[0] in ("device", "input_pair", "cross_pair")]
LABEL_LAYERS = {tech.label_layer(tech.MET1): tech.MET1, tech.label_layer(tech.MET2): tech.MET2,
                tech.label_layer(tech.NWELL): tech.NWELL,
                tech.label_layer(tech.MET3): tech.MET3, tech.label_layer(tech.MET4): tech.MET4,
                tech.SUBSTRATE_LABEL: None}


def case_id(case):
    kind, entry = case
    return kind + "-" + "-".join(str(value) for value in entry.values())


def ports_of(netlist):
    """The last subcircuit's name and ports; those before it are the primitives that it instantiates."""
    found = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", netlist, re.M)
    assert found and len({name for name, _ in found}) == len(found)
    return found[-1][0], found[-1][1].split()


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for (layer, datatype), drawn in LABEL_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*drawn))) if drawn else None
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_drawn = region is None or not region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
                labels[shape.text.string] = on_drawn
    return top.name, labels


@pytest.mark.parametrize("case", CASES, ids=[case_id(case) for case in CASES])
def test_ports_match_labels(case, tmp_path):
    kind, entry = case
    block = GENERATORS[kind](db.Layout(), **entry)
    gds, spice = block.write(tmp_path)

    name, ports = ports_of(spice.read_text())
    top, labels = top_labels(gds)
    assert name == top == block.name
    assert ports == block.ports
    assert set(ports) == set(labels)
    assert all(labels.values()), f"labels off their layer: {labels}"


@pytest.mark.parametrize("case", CASES, ids=[case_id(case) for case in CASES])
def test_pins_lie_on_their_metal(case):
    kind, entry = case
    layout = db.Layout()
    block = GENERATORS[kind](layout, **entry)
    assert set(block.pins) == set(block.ports)
    for port, boxes in block.pins.items():
        layer = block.layers.get(port, tech.MET1)
        metal = db.Region(block.cell.begin_shapes_rec(layout.layer(*layer))).merged()
        for box in boxes:
            pin = db.Region(box.to_itype(layout.dbu))
            assert (pin - metal).is_empty(), f"{port} pin {box} is not all on {layer}"


@pytest.mark.parametrize("case", MOS_CASES, ids=[case_id(case) for case in MOS_CASES])
def test_one_line_per_finger(case):
    kind, entry = case
    block = GENERATORS[kind](db.Layout(), **entry)
    lines = [line for line in block.netlist.splitlines() if line.startswith("X")]
    model = tech.device(entry["model"]).model
    per_device = 1 if kind == "device" else 2
    assert len(lines) == entry["fingers"] * per_device + 2 * entry.get("dummies", 1) * (kind != "device")
    assert all(line.split()[5] == model for line in lines)
    assert all(line.endswith(f"w={entry['w']:g} l={entry['l']:g}") for line in lines)
    assert "m=" not in block.netlist
    if kind != "device":
        dummies = [line.split()[1:4] for line in lines if line.startswith("XD")]
        assert len(dummies) == 2 * entry.get("dummies", 1)
        assert all(nets == ["S", "S", "S"] for nets in dummies)
        assert sum(line.startswith("XA") for line in lines) == sum(line.startswith("XB") for line in lines)


BAD = [
    (mos.device, dict(model="nokit_nfet", w=1, l=1, fingers=2), "model"),
    (mos.device, dict(model="nfet_01v8", w=0.3, l=1, fingers=2), "w"),
    (mos.device, dict(model="pfet_01v8", w=1, l=0.1, fingers=2), "l"),
    (mos.device, dict(model="nfet_01v8", w=1, l=20.5, fingers=2), "l"),
    (mos.device, dict(model="nfet_01v8", w=1.0025, l=1, fingers=2), "w"),
    (mos.device, dict(model="nfet_01v8", w=1, l=1, fingers=0), "fingers"),
    (mos.device, dict(model="nfet_01v8", w=1, l=1, fingers=2.0), "fingers"),
    (mos.input_pair, dict(model="nfet_01v8", w=1, l=4, fingers=6), "fingers"),
    (mos.input_pair, dict(model="nfet_01v8", w=1, l=4, fingers=3), "fingers"),
    (mos.input_pair, dict(model="nfet_01v8", w=0.2, l=4, fingers=4), "w"),
    (mos.input_pair, dict(model="nfet_01v8", w=1, l=4, fingers=4, dummies=-1), "dummies"),
    (mos.cross_pair, dict(model="pfet_01v8", w=1, l=1, fingers=2), "fingers"),
    (mos.cross_pair, dict(model="nokit_pfet", w=1, l=1, fingers=4), "model"),
    (guard.guard_ring, dict(kind="deep", width=5, height=3), "kind"),
    (guard.guard_ring, dict(kind="ptap", width=0, height=3), "width"),
    (guard.guard_ring, dict(kind="ntap", width=5, height=-1), "height"),
]


@pytest.mark.parametrize("generator, parameters, named", BAD,
                         ids=[f"{generator.__name__}-{named}-{index}" for index, (generator, _, named) in enumerate(BAD)])
def test_bad_parameters_raise_and_write_nothing(generator, parameters, named, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    layout = db.Layout()
    with pytest.raises(ValueError, match=rf"\b{named}\b"):
        generator(layout, **parameters)
    assert layout.cells() == 0
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("case", CASES, ids=[case_id(case) for case in CASES])
def test_name_depends_on_parameters_alone(case):
    kind, entry = case
    generator = GENERATORS[kind]
    layout = db.Layout()
    first = generator(layout, **entry)
    count = layout.cells()
    again = generator(layout, **entry)
    elsewhere = generator(db.Layout(), **entry)

    assert first.name == again.name == elsewhere.name
    assert again.cell.cell_index() == first.cell.cell_index()
    assert layout.cells() == count
    assert first.netlist == again.netlist == elsewhere.netlist
    assert first.pins == again.pins == elsewhere.pins


def test_names_differ_with_parameters():
    layout = db.Layout()
    names = {
        mos.device(layout, "nfet_01v8", 0.42, 4, 4).name,
        mos.device(layout, "nfet_01v8", 0.42, 4, 2).name,
        mos.device(layout, "pfet_01v8", 0.42, 4, 4).name,
        mos.device(layout, "nfet_01v8", 1, 4, 4).name,
        mos.input_pair(layout, "nfet_01v8", 1, 4, 4).name,
        mos.input_pair(layout, "nfet_01v8", 1, 4, 4, dummies=2).name,
        mos.cross_pair(layout, "nfet_01v8", 1, 4, 4).name,
        guard.guard_ring(layout, "ptap", 5, 3).name,
        guard.guard_ring(layout, "ntap", 5, 3).name,
    }
    assert len(names) == 9
    assert mos.device(layout, "nfet_01v8", 0.42, 4, 4).name == "nfet_01v8_w0p42_l4_f4"
    assert mos.device(layout, "sky130_fd_pr__nfet_01v8", 0.42, 4, 4).name == "nfet_01v8_w0p42_l4_f4"


def test_every_rule_has_its_kit_name():
    assert tech.RULES
    for key, rule in tech.RULES.items():
        assert re.fullmatch(r"[a-z0-9]+\.[0-9a-z]+", rule.name), key
        assert shapes_on_grid(rule) or "area" in rule.meaning, key


def shapes_on_grid(rule):
    steps = float(rule) / tech.GRID
    return abs(steps - round(steps)) < 1e-9
