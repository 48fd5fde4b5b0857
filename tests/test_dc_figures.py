"""DC figures from bitstreams: the sinc3 window, filtered densities, gain, offset and linearity."""

import math
import random

import numpy as np
import pytest

from poise_sigma.sizing import dc, sinc3

VDD = 1.8


# sinc3 weights

@pytest.mark.parametrize("ratio", [1, 2, 4, 128, 256])
def test_weights_sum_to_one_and_are_symmetric(ratio):
    taps = sinc3.weights(ratio)
    assert len(taps) == 3 * ratio - 2
    assert taps.sum() == pytest.approx(1, abs=1e-12)
    assert np.array_equal(taps, taps[::-1])


def test_weights_match_the_sizing_model():
    generator = random.Random(20261224)
    bits = [generator.randint(0, 1) for _ in range(382)]
    assert float(np.dot(sinc3.weights(128), bits)) == pytest.approx(sinc3.mean(bits), abs=1e-15)


@pytest.mark.parametrize("ratio", [0, -1, 1.5, True])
def test_unusable_ratio_fails(ratio):
    with pytest.raises(ValueError):
        sinc3.weights(ratio)


# filtered density of one record

def test_density_matches_the_sizing_model():
    generator = random.Random(20261225)
    bits = [generator.randint(0, 1) for _ in range(383)]
    assert dc.density(bits, 0, 128) == pytest.approx(sinc3.mean(bits[1:]), abs=1e-15)


@pytest.mark.parametrize("first, rest", [(1, 0), (0, 1)])
def test_first_bit_is_dropped(first, rest):
    assert dc.density([first] + [rest] * 382, 0, 128) == rest


@pytest.mark.parametrize("early, rest", [(1, 0), (0, 1)])
def test_settling_bits_are_dropped(early, rest):
    """A sinc3 of 4 spans 10 bits, after the dropped bit and 3 settling periods."""
    assert dc.density([early] * 4 + [rest] * 10, 3, 4) == rest


def test_window_bits_are_weighted():
    """The one bit set is the third of the window, whose tap is 6 of 4^3."""
    bits = [0] * 4 + [0, 0, 1] + [0] * 7
    assert dc.density(bits, 3, 4) == 6 / 64


@pytest.mark.parametrize("length", [382, 384])
def test_record_off_by_one_bit_fails(length):
    with pytest.raises(dc.FigureError, match=f"holds {length} decisions, not 383"):
        dc.density([0, 1] * 192 if length == 384 else [0, 1] * 191, 0, 128)


@pytest.mark.parametrize("bits", [[], [0, 2] * 191 + [0], [0, 0.5] * 191 + [0], "01" * 191 + "0"])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        dc.density(bits, 0, 128)


# gain and offset

def levels(gain, offset=0.0, inputs=(0.45, 1.35)):
    """Densities of a straight loop of that gain and input-referred offset (V) at the inputs."""
    return [(VDD / 2 + gain * (value - VDD / 2 + offset)) / VDD for value in inputs]


def test_gain_of_one():
    found = dc.gain_figures([0.45, 1.35], [0.25, 0.75], VDD)
    assert found == pytest.approx({"gain": 1.0, "gain_error_pct": 0.0, "offset_mv": 0.0}, abs=1e-12)


@pytest.mark.parametrize("gain", [1.03, 0.97])
def test_gain_error(gain):
    found = dc.gain_figures([0.45, 1.35], levels(gain), VDD)
    assert found["gain"] == pytest.approx(gain, abs=1e-12)
    assert found["gain_error_pct"] == pytest.approx(3.0, abs=1e-9)
    assert found["offset_mv"] == pytest.approx(0, abs=1e-9)


def test_inputs_in_either_order_agree():
    forward = dc.gain_figures([0.45, 1.35], levels(1.03, 0.004), VDD)
    backward = dc.gain_figures([1.35, 0.45], levels(1.03, 0.004, (1.35, 0.45)), VDD)
    assert backward == pytest.approx(forward, abs=1e-9)


@pytest.mark.parametrize("gain, offset", [(1.0, 0.005), (1.0, -0.012), (0.97, 0.004), (1.03, -0.030)])
def test_offset_is_referred_to_the_input(gain, offset):
    found = dc.gain_figures([0.45, 1.35], levels(gain, offset), VDD)
    assert found["offset_mv"] == pytest.approx(1e3 * offset, abs=1e-9)


def test_offset_at_unequal_inputs():
    """Inputs of 10 % and 60 % of VDD on a loop of gain 1.03 and 5 mV offset: the line is taken to VDD/2."""
    found = dc.gain_figures([0.18, 1.08], levels(1.03, 0.005, (0.18, 1.08)), VDD)
    assert found["gain"] == pytest.approx(1.03, abs=1e-12)
    assert found["offset_mv"] == pytest.approx(5, abs=1e-9)


def test_inverted_sense_is_not_a_small_error():
    found = dc.gain_figures([0.45, 1.35], [0.75, 0.25], VDD)
    assert found["gain"] == pytest.approx(-1, abs=1e-12)
    assert found["gain_error_pct"] == pytest.approx(200, abs=1e-9)


@pytest.mark.parametrize("inputs", [[0.9, 1.079], [1.079, 0.9]])
def test_inputs_too_close_fail(inputs):
    with pytest.raises(dc.FigureError, match="too close"):
        dc.gain_figures(inputs, [0.5, 0.6], VDD)


@pytest.mark.parametrize("inputs", [[0.9, 1.081], [1.081, 0.9]])
def test_inputs_just_far_enough_pass(inputs):
    assert math.isfinite(dc.gain_figures(inputs, [0.5, 0.6], VDD)["gain"])


def test_equal_densities_fail():
    with pytest.raises(dc.FigureError, match="no gain"):
        dc.gain_figures([0.45, 1.35], [0.5, 0.5], VDD)


@pytest.mark.parametrize("inputs, densities, vdd", [
    ([0.45, math.nan], [0.25, 0.75], VDD),
    ([0.45, 1.35], [math.inf, 0.75], VDD),
    ([0.45, 1.35], [0.25, 0.75], math.nan),
    ([0.45, 1.35], [0.25, 0.75], math.inf),
    ([0.45, 1.35], [0.25, 0.75], 0.0),
    ([0.45, 1.35], [0.25, 0.75], -VDD),
])
def test_non_finite_values_fail(inputs, densities, vdd):
    with pytest.raises(dc.FigureError):
        dc.gain_figures(inputs, densities, vdd)


@pytest.mark.parametrize("inputs, densities", [
    ([0.45, 0.9, 1.35], [0.25, 0.5, 0.75]),
    ([0.45], [0.25]),
    ([0.45, 1.35], [0.25]),
    ([[0.45, 1.35]], [[0.25, 0.75]]),
    ([], []),
])
def test_wrong_number_of_values_fails(inputs, densities):
    with pytest.raises(dc.FigureError):
        dc.gain_figures(inputs, densities, VDD)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        dc.gain_figures([0.45, "1.35 V"], [0.25, 0.75], VDD)


# linearity

FRACTIONS = np.array(dc.LINEARITY_INPUTS)


def bowed(bow, gain=1.0, offset=0.0):
    """Densities at the linearity inputs of a loop with a bow of that much full scale at mid-scale, none at 10 %
    and 90 % of VDD."""
    return 0.5 + gain * (FRACTIONS - 0.5 + offset / VDD) + bow * (1 - ((FRACTIONS - 0.5) / 0.4) ** 2)


def test_straight_line_has_no_inl():
    assert dc.inl_pct(FRACTIONS * VDD, bowed(0, 1.03, 0.01), VDD) == pytest.approx(0, abs=1e-10)


@pytest.mark.parametrize("bow", [0.005, -0.005])
def test_bow_gives_its_hand_value(bow):
    """The bow at 10, 25, 50, 75 and 90 % is 0, 0.609375, 1, 0.609375 and 0 times its mid-scale value, with a
    mean of 0.44375 times. It is symmetric, so the least-squares line keeps the straight part's slope and takes
    up that mean, and the middle point lies 0.55625 times the bow from it, or 0.278125 % of VDD."""
    assert dc.inl_pct(FRACTIONS * VDD, bowed(bow), VDD) == pytest.approx(0.278125, abs=1e-9)


def test_points_in_either_order_agree():
    forward = dc.inl_pct(FRACTIONS * VDD, bowed(0.005, 0.97), VDD)
    assert dc.inl_pct(FRACTIONS[::-1] * VDD, bowed(0.005, 0.97)[::-1], VDD) == pytest.approx(forward, abs=1e-12)


# distances from the line, orthogonal to a constant and to the inputs' distances from mid-scale
END_HEAVY = np.array([1.0, -0.8, -0.7, 0.0, 0.5])


@pytest.mark.parametrize("shape", [END_HEAVY, END_HEAVY[::-1]], ids=["first", "last"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_largest_distance_at_an_end(shape, order):
    """0.004 of full scale times (1, -0.8, -0.7, 0, 0.5), or that reversed, on a loop of gain 0.97 and 10 mV offset.
    The shape sums to zero, and to zero against the inputs' distances from mid-scale (-0.4, -0.25, 0, 0.25 and 0.4
    of VDD), so the least-squares line is the loop's own and the distances are the shape: 0.4 % of VDD at the end
    point, 0.32 % at its neighbour and 0.28 % at the middle."""
    densities = bowed(0, 0.97, 0.01) + 0.004 * shape
    found = dc.inl_pct(FRACTIONS[::order] * VDD, densities[::order], VDD)
    assert found == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("end", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_one_end_level_off(end, order):
    """One end level of a straight loop raised by d = 0.00445 of full scale. The inputs lie -0.4, -0.25, 0, 0.25 and
    0.4 of VDD from mid-scale, whose squares sum to 0.445, so the line rises by d / 5 at mid-scale and by
    d 0.16 / 0.445 more at that end, which leaves the end d (0.8 - 0.16 / 0.445) = 196 / 445 d = 0.196 % of VDD off
    it; its neighbour lies d (0.2 + 0.1 / 0.445) = 0.189 % off and the middle point d / 5 = 0.089 %."""
    densities = bowed(0, 1.03, 0.01)
    densities[end] += 0.00445
    found = dc.inl_pct(FRACTIONS[::order] * VDD, densities[::order], VDD)
    assert found == pytest.approx(0.196, abs=1e-9)


def test_three_points_are_enough():
    """Points at 0, 0.5 and 1 V of levels 0, 0.03 and 0 V: the line lies at 0.01 V, so the middle is 0.02 V off."""
    assert dc.inl_pct([0.0, 0.5, 1.0], [0.0, 0.03 / VDD, 0.0], VDD) == pytest.approx(100 * 0.02 / VDD, abs=1e-12)


@pytest.mark.parametrize("inputs, densities", [
    ([0.45, 1.35], [0.25, 0.75]),
    (FRACTIONS * VDD, bowed(0)[:4]),
    (FRACTIONS[:4] * VDD, bowed(0)),
])
def test_too_few_or_unmatched_points_fail(inputs, densities):
    with pytest.raises(dc.FigureError):
        dc.inl_pct(inputs, densities, VDD)


@pytest.mark.parametrize("inputs, densities, vdd", [
    (np.where(FRACTIONS == 0.5, math.nan, FRACTIONS) * VDD, bowed(0), VDD),
    (FRACTIONS * VDD, np.where(FRACTIONS == 0.5, math.inf, bowed(0)), VDD),
    (FRACTIONS * VDD, bowed(0), 0.0),
    (FRACTIONS * VDD, bowed(0), math.nan),
])
def test_non_finite_linearity_values_fail(inputs, densities, vdd):
    with pytest.raises(dc.FigureError):
        dc.inl_pct(inputs, densities, vdd)


def test_coincident_inputs_fail():
    with pytest.raises(dc.FigureError):
        dc.inl_pct([0.9, 0.9, 0.9], [0.5, 0.5, 0.6], VDD)


# window of the values file

def values_file(folder, form="ci", settle=0, periods=382, ratio=128):
    path = folder / "values.toml"
    path.write_text(f"[gain_bench.{form}]\nsettle_periods = {settle}\nwindow_periods = {periods}\n"
                    f"sinc3_ratio = {ratio}\n")
    return path


def test_window_of_the_project():
    assert dc.window("ci") == (0, 128)
    assert dc.window("long_form") == (0, 256)


@pytest.mark.parametrize("settle", [0, 2])
def test_window_of_a_small_file(tmp_path, settle):
    assert dc.window("ci", values_file(tmp_path, settle=settle, periods=10, ratio=4)) == (settle, 4)


def test_missing_ci_entry_fails(tmp_path):
    with pytest.raises(dc.FigureError, match="no gain_bench.ci"):
        dc.window("ci", values_file(tmp_path, form="long_form"))


def test_missing_key_fails(tmp_path):
    path = values_file(tmp_path)
    path.write_text(path.read_text().replace("settle_periods = 0\n", ""))
    with pytest.raises(dc.FigureError, match="settle_periods"):
        dc.window("ci", path)


@pytest.mark.parametrize("periods", [381, 383, 384, "382"])
def test_window_not_of_the_ratio_fails(tmp_path, periods):
    written = f'"{periods}"' if isinstance(periods, str) else periods
    with pytest.raises(dc.FigureError, match="spans 382 periods"):
        dc.window("ci", values_file(tmp_path, periods=written))


@pytest.mark.parametrize("settle", [-1, 1.5, "true"])
def test_unusable_settling_fails(tmp_path, settle):
    with pytest.raises(dc.FigureError, match="settle_periods"):
        dc.window("ci", values_file(tmp_path, settle=settle))


def test_unusable_ratio_in_file_fails(tmp_path):
    with pytest.raises(ValueError):
        dc.window("ci", values_file(tmp_path, periods=-2, ratio=0))


def test_garbled_values_file_fails(tmp_path):
    path = values_file(tmp_path)
    path.write_text(path.read_text().replace("window_periods = 382", "window_periods = 382 periods"))
    with pytest.raises(ValueError):
        dc.window("ci", path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dc.window("ci", tmp_path / "values.toml")


def test_resolution_of_the_project():
    assert dc.resolution("ci") == 0.27
    assert dc.resolution("long_form") == 0.1


@pytest.mark.parametrize("written", ["0", "-0.27", '"0.27"', "true", "100"])
def test_unusable_resolution_fails(tmp_path, written):
    path = tmp_path / "values.toml"
    path.write_text(f"[gain_bench.ci]\nresolution_pct = {written}\n")
    with pytest.raises(dc.FigureError, match="resolution_pct"):
        dc.resolution("ci", path)


def test_missing_resolution_fails(tmp_path):
    with pytest.raises(dc.FigureError, match="no gain_bench.ci entry 'resolution_pct'"):
        dc.resolution("ci", values_file(tmp_path))
