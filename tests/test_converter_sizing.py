"""The converter's sizing bench: its size sets, decks and figures, and one short run at tt_27."""

import numpy as np
import pytest

from poise_sigma import ngspice
from poise_sigma.blocks import converter

from standins import script

sizing = script("converter_sizing")


def width(parameters):
    return parameters["w"] * parameters["fingers"]


def test_size_sets_scale_around_the_converter_own():
    sets = sizing.size_sets()
    assert sets["own"] == converter.SWITCHES
    for factor in (0.5, 1.5, 2):
        for name, parameters in sets[f"all x{factor:g}"].items():
            assert width(parameters) == pytest.approx(factor * width(converter.SWITCHES[name]))
    for name in sizing.SWITCH_NAMES:
        changed = sets[f"{name} x2"]
        assert [other for other in changed if changed[other] != converter.SWITCHES[other]] == [name]


def test_scaling_keeps_whole_fingers_or_moves_the_width():
    assert sizing.scaled(dict(model="pfet_01v8", w=2.5, l=0.15, fingers=2, drive=1), 1.5)["fingers"] == 3
    assert sizing.scaled(dict(model="nfet_01v8", w=1, l=0.15, fingers=1, drive=1), 0.5)["w"] == 0.5
    assert sizing.scaled(dict(model="nfet_01v8", w=1, l=0.15, fingers=1, drive=1), 1.5)["w"] == 1.5


def test_the_stage_holds_the_bottom_plate_only_when_asked():
    plain, output = sizing.cells(converter.SWITCHES)
    with_plate, _ = sizing.cells(converter.SWITCHES, 0.11)
    assert "Cbottom" not in plain
    stage = with_plate[with_plate.index(f".subckt {converter.STAGE} "):]
    stage = stage[:stage.index(".ends")]
    assert "Cbottom_plate flying_bottom VSS 0.11p" in stage
    assert output == "mim_1_w17p5_l17p5_4x8"
    assert plain.count(f".subckt {output} ") == 1


def test_the_model_lines_take_the_stage_delay_and_leave_the_supply(tmp_path):
    lines = sizing.model_lines(4.5, 1.8)
    assert ".param stage_delay=4.5n" in lines
    assert not any(line.startswith(("VIN", ".option", ".control", "wrdata")) for line in lines)

    broken = tmp_path / "phases.sp"
    broken.write_text(sizing.MODEL.read_text().replace(".param stage_delay=6.25n\n", ""))
    with pytest.raises(sizing.SizingError, match="stage_delay"):
        sizing.model_lines(4.5, 1.8, broken)


def write_record(path, time, vin, vout, iin):
    rows = np.column_stack([time, vin, vout, iin])
    path.write_text(" time v(vin) v(vout) iin\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                                             for row in rows) + "\n")


def test_figures_of_a_record_by_hand(tmp_path):
    # a 10 mV triangle on 0.85 V, and 50 uA drawn at 1.8 V: 85 uW out of 90 uW in
    time = np.linspace(0, 1260e-9, 25201)
    vout = 0.85 + 0.005 * np.abs(((time / 6.25e-9) % 2) - 1) * 2 - 0.005
    write_record(tmp_path / "record.txt", time, np.full(time.size, 1.8), vout, np.full(time.size, 50e-6))
    found = sizing.record_figures(tmp_path / "record.txt")
    assert found["vout_v"] == pytest.approx(0.85, abs=1e-6)
    assert found["efficiency_pct"] == pytest.approx(100 * 85 / 90, rel=1e-5)
    assert found["ripple_mv"] == pytest.approx(10, rel=1e-3)
    assert found["drift_mv"] == pytest.approx(0, abs=1e-4)


def test_a_record_short_of_the_window_fails(tmp_path):
    time = np.linspace(0, 1000e-9, 1001)
    write_record(tmp_path / "record.txt", time, np.full(time.size, 1.8), np.full(time.size, 0.85),
                 np.full(time.size, 50e-6))
    with pytest.raises(sizing.SizingError, match="not over the window"):
        sizing.record_figures(tmp_path / "record.txt")


def test_a_record_drawing_no_power_fails(tmp_path):
    time = np.linspace(0, 1260e-9, 1261)
    write_record(tmp_path / "record.txt", time, np.full(time.size, 1.8), np.full(time.size, 0.85),
                 np.zeros(time.size))
    with pytest.raises(sizing.SizingError, match="not a positive power"):
        sizing.record_figures(tmp_path / "record.txt")


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "record.txt").write_text(" time v(vin) v(vout) iin\n0 1.8 0.85 oops\n1e-9 1.8 0.85 5e-5\n")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        sizing.record_figures(tmp_path / "record.txt")


def test_a_short_run_at_tt_27(tmp_path):
    corner = {entry.name: entry for entry in ngspice.corners(sizing.LIMITS)}["tt_27"]
    case = sizing.Case("own", "tt_27", 6.25, 0.0)
    found = sizing.run_case(case, corner, tmp_path, periods=6, kept=2)
    assert 0.8 < found["vout_v"] < 0.9
    assert 80 < found["efficiency_pct"] < 95
    assert 0 < found["ripple_mv"] < 20


def fake_results(ripple_of_delay, efficiency_of_label):
    results = {}
    for case in sizing.cases():
        results[case] = {"vout_v": 0.85 - 0.01 * (case.label == "all x0.5"),
                         "efficiency_pct": efficiency_of_label(case.label) - 6 * case.bottom_plate_pf / sizing.BOTTOM_PLATE_PF,
                         "ripple_mv": ripple_of_delay(case.stage_delay_ns), "drift_mv": 0.01}
    return results


@pytest.mark.parametrize("rising", [True, False])
def test_the_summaries_pick_the_least_and_greatest_in_either_order(rising):
    def ripple(delay):
        return delay if rising else 20 - delay

    def efficiency(label):
        return {"ground x2": 91.0 if rising else 89.0, "input x2": 89.0 if rising else 91.0}.get(label, 90.0)

    sizes, delays, plate = sizing.summaries(fake_results(ripple, efficiency), 0.0)
    best = "ground x2" if rising else "input x2"
    assert f"The highest efficiency there is 91.0 % (set {best})" in sizes
    assert "the lowest VOUT 0.840 V (set all x0.5)" in sizes
    least, most = ("with the stages in phase (0.0 mV)", "at a stage delay of 12.5 ns (12.5 mV)") if rising else \
        ("at a stage delay of 12.5 ns (7.5 mV)", "with the stages in phase (20.0 mV)")
    assert f"At tt_27 the ripple is least {least} and greatest {most}." in delays
    assert "from 90.0 to 84.0 %" in plate


def test_the_page_says_how_it_was_written():
    text = sizing.document(fake_results(lambda delay: 5.0, lambda label: 90.0), 0.0,
                           ".venv/bin/python benches/converter_sizing.py --out doc/converter/sizing.rst")
    first = text.split("\n")[0]
    assert first.startswith(".. Written by .venv/bin/python benches/converter_sizing.py --out")
    assert "without the phase generator" in text
    assert text.count(".. list-table::") == 4
    assert max(len(line) for line in text.split("\n")[1:]) <= 115
