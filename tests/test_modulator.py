"""The modulator's netlist, labels and the values it draws."""

import copy
import re

import klayout.db as db
import pytest

from poise_sigma import tech
from poise_sigma.block import composite, subcircuits
from poise_sigma.blocks import modulator, retimer


@pytest.fixture(scope="module")
def block():
    return modulator.modulator()


def labels(block):
    return {text.string for index in block.layout.layer_indexes()
            for text in db.Texts(block.cell.shapes(index)).each()}


def test_ports_and_labels(block):
    line = re.search(r"^\.subckt modulator (.*)$", block.netlist, re.M).group(1).split()
    assert line == modulator.PORTS == ["VIN", "CLK", "DOUT", "VCM", "VDD", "VSS"]
    assert set(modulator.PORTS) | {"X", "Y", "FEEDBACK"} <= labels(block)


def test_no_multiplier_and_each_subcircuit_once(block):
    assert not re.search(r"\bm\s*=", block.netlist, re.I)
    names = [definition.split()[1] for definition in subcircuits(block.netlist)]
    assert len(names) == len(set(names))


def test_twelve_resistor_segments_from_the_values(block):
    drawn = modulator.values()["drawn"]
    segments = re.findall(r"sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)", block.netlist)
    assert len(segments) == 12
    assert segments.count(("5.73", f"{drawn['rfb_segment_length_um']:g}")) == 2
    assert segments.count(("5.73", f"{drawn['rin_segment_length_um']:g}")) == 4
    assert segments.count(("0.69", f"{drawn['r2_segment_length_um']:g}")) == 6


def test_loop_nets(block):
    body = block.netlist.split(".subckt modulator")[1]
    assert re.search(r"^Xinput_feedback VIN X FEEDBACK X VSS ", body, re.M)
    assert re.search(r"^Xfilter_divider X Y VDD VSS VSS filter_middle VCM ", body, re.M)
    assert re.search(r"^Xloop_capacitors Y X VSS mim_8to2_", body, re.M)
    assert re.search(r"^Xcomparator Y VCM CLK DECISION decision_b VDD VSS comparator$", body, re.M)
    assert re.search(r"^Xretimer DECISION CLK FEEDBACK DOUT VDD VSS retimer$", body, re.M)


def changed(**entries):
    table = copy.deepcopy(modulator.values())
    table["drawn"].update(entries)
    return table


def test_values_that_the_rows_cannot_hold_are_refused():
    length = modulator.values()["drawn"]["r2_segment_length_um"]
    with pytest.raises(ValueError, match="segments"):
        modulator.check(changed(r2_segments=3))
    for divider in (length / 2 + 0.006, length / 2 - 0.006):
        with pytest.raises(ValueError, match="share a row"):
            modulator.check(changed(divider_segments=2, divider_segment_length_um=divider))
    modulator.check(changed(divider_segments=2, divider_segment_length_um=length / 2 + 0.005))
    with pytest.raises(ValueError, match="one width"):
        modulator.check(changed(divider_width_um=0.7))
    with pytest.raises(ValueError, match="two rows"):
        modulator.check(changed(c1_units=3))


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        modulator.values(tmp_path / "values.toml")
    (tmp_path / "values.toml").write_text("[drawn\nr2_segments = 2\n")
    with pytest.raises(Exception, match="(?i)invalid|expected"):
        modulator.values(tmp_path / "values.toml")


def test_retimer_has_twelve_transistors():
    assert len(retimer.PARTS) == 12
    body = retimer.retimer().netlist.split(".subckt retimer")[1]
    assert len(re.findall(r"^X", body, re.M)) == 12


def test_shared_primitives_written_once():
    first = retimer.retimer()
    nets = {port: port for port in retimer.PORTS}
    text = composite("pair", retimer.PORTS, [("a", first, nets), ("b", first, nets)])
    names = [definition.split()[1] for definition in subcircuits(text)]
    assert len(names) == len(set(names))
    with pytest.raises(ValueError, match="inside a .subckt"):
        subcircuits(".subckt a X\nR1 X 0 1k\n")


def test_vss_trunk_ends_on_the_substrate_ring(block):
    """LVS joins the ring to VSS through the substrate, so only the metal shows whether the trunk reaches it."""
    layout = block.layout
    metal = db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.MET1)))
    metal.merge()
    ring = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith("guard_ptap"))
    ring_metal = db.Region(ring.cell.begin_shapes_rec(layout.layer(*tech.MET1))).transformed(ring.trans)
    joined = metal.interacting(ring_metal)
    assert joined.area() > ring_metal.area()


def test_netlists_that_cannot_be_split_fail():
    with pytest.raises(ValueError, match="starts inside"):
        subcircuits(".subckt a X\n.subckt b Y\n.ends\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt"):
        subcircuits("R1 X 0 1k\n")


def test_two_subcircuits_of_one_name_and_other_bodies_fail():
    first = retimer.retimer()
    other = copy.copy(first)
    other.netlist = first.netlist.replace("w=1.26", "w=1.3", 1)
    nets = {port: port for port in retimer.PORTS}
    with pytest.raises(ValueError, match="two different subcircuits"):
        composite("pair", retimer.PORTS, [("a", first, nets), ("b", other, nets)])
