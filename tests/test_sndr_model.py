"""The sndr post script's numpy loop: its R at the outer corners against a DC run of the same devices, and its
runs against the sizing study's on one loop."""

from pathlib import Path

import pytest

from poise_sigma import ngspice
from poise_sigma.sizing import sinc3, spectrum, study
from poise_sigma.sizing.loop import Loop, simulate

import standins

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "modulator.spice"
CURRENT = 1e-6
TOLERANCE = 0.01

sndr_post = standins.script("sndr_post")


def dc_resistance(chain, start, corner, folder):
    """V / I of the chain's segments as extracted, from its first end `start`, 1 uA forced into that end, the
    other end and the body at 0 V, under the corner's header."""
    lines = ["* chain at DC", corner.header().rstrip("\n"), f"ISOURCE 0 end_0 dc {CURRENT}"]
    net = start
    for index, device in enumerate(chain):
        other = device.nets[1] if device.nets[0] == net else device.nets[0]
        ends = {net: f"end_{index}", other: f"end_{index + 1}" if index + 1 < len(chain) else "0"}
        lines.append(" ".join([device.name, *(ends[end] for end in device.nets[:2]), "0", device.model,
                               *device.text]))
        net = other
    lines += [".control", "op", f"let resistance = v(end_0) / {CURRENT}", "print resistance", ".endc", ".end"]
    log = ngspice.simulate("\n".join(lines) + "\n", folder)
    return ngspice.figures(log)["resistance"][0]


@pytest.mark.parametrize("corner_name", ["ss_m40", "ff_125"])
def test_loop_resistors_against_a_dc_run(corner_name, tmp_path):
    """The numpy loop's Rin, Rfb and R2 at the corner are what ngspice gives the extracted devices there, within
    1 %; R from w, l and a sheet resistance would miss by up to 35 % (finding R8 of the design review)."""
    corner = sndr_post.corner_of(corner_name)
    loops, parts = sndr_post.measured_loops(NETLIST, corner, tmp_path / "passives")
    comparison = sndr_post.loop_comparison()
    chains = comparison.extracted(NETLIST).chains
    for name in ("rin", "rfb", "r2"):
        measured = dc_resistance(chains[name], comparison.CHAINS[name][0], corner, tmp_path / name)
        assert getattr(loops[0], name) == pytest.approx(measured, rel=TOLERANCE), name
    # every loop of the spread shares the parts and differs in its trip point only
    assert {loop.rin for loop in loops} == {parts["rin"]}
    assert sorted({round(loop.offset * 1000, 6) for loop in loops}) == sorted(study.OFFSETS_MV)


def test_model_runs_against_the_sizing_study():
    """The post script's 16 runs of the values file's loop against runs made with the sizing study's own sine and
    spectrum code, one loop at a time: trip point k // 4 with start phase k % 4."""
    table = study.read_values()["loop"]
    loops = [Loop(rin=table["rin_ohm"], rfb=table["rfb_ohm"], c1=table["c1_f"], r2=table["r2_ohm"],
                  c2=table["c2_f"], clock=study.CLOCK, delay=study.DELAY, offset=offset / 1000,
                  divider=table["divider_ohm"], decoupling=table["decoupling_f"])
             for offset in study.OFFSETS_MV for _ in study.PHASES]
    shape = sndr_post.form("short")
    runs = sndr_post.model_runs(loops, shape)
    assert len(runs) == 16
    for index in (0, 5, 10, 15):
        phase = study.PHASES[index % len(study.PHASES)]
        source = study.sine(0.5, study.SHORT_TONE_BIN, study.SHORT_WORDS, phase)
        bits = simulate(loops[index], shape.count * sinc3.RATIO, source, start="zero").bits[0]
        words = sinc3.words(bits)
        expected = spectrum.analyse(words[study.DROPPED_WORDS:], study.SHORT_TONE_BIN, study.band_bins(32))
        assert runs[index]["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-9), index
        assert runs[index]["tone_dbfs"] == pytest.approx(-6.02, abs=0.1)
    # The spread is a spread: trip point and phase move the short form's SNDR by several dB.
    figures = [found["sndr_db"] for found in runs]
    assert max(figures) - min(figures) > 3
