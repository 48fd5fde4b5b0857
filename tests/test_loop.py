import math

import numpy as np
import pytest

from poise_sigma.sizing.loop import Loop, Network, expm, lowpass, simulate

BASE = dict(rin=200e3, rfb=200e3, c1=2.5e-12, r2=2e6, c2=10e-12)


def integrate(loop, bits, vin, periods, steps=4000):
    """Y at each clock edge by fourth-order Runge-Kutta on node equations written out by hand, with
    the feedback following the given decisions. No body capacitance; the divider when given."""
    period = loop.period
    h = period / steps
    x = y = vcm = loop.vdd / 2
    high = False
    found = []

    def derivative(state, feedback, source):
        x, y, vcm = state
        driver = loop.ron_high if feedback else loop.ron_low
        level = loop.vdd if feedback else 0.0
        into_x = (source - x) / loop.rin + (level - x) / (loop.rfb + driver) - (x - y) / loop.r2
        into_y = (x - y) / loop.r2
        into_vcm = ((loop.vdd - vcm) - vcm) / loop.divider if loop.divider else 0.0
        return np.array([into_x / loop.c1, into_y / loop.c2,
                         into_vcm / loop.decoupling if loop.decoupling else 0.0])

    state = np.array([x, y, vcm])
    for k in range(periods):
        found.append(state[1])
        for step in range(steps):
            t = (k + (step + 0.5) / steps) * period
            if step == round(loop.delay * steps):
                high = not bits[k]
            source = vin(t) if callable(vin) else vin
            k1 = derivative(state, high, source)
            k2 = derivative(state + h / 2 * k1, high, source)
            k3 = derivative(state + h / 2 * k2, high, source)
            k4 = derivative(state + h * k3, high, source)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(found)


@pytest.mark.parametrize("extra", [{}, dict(ron_high=2e3, ron_low=500.0), dict(divider=1e6, decoupling=2e-12)])
def test_exact_steps_match_a_fine_integration(extra):
    loop = Loop(**BASE, **extra)
    record = simulate(loop, 12, [0.6], start="mid", trace=True)
    reference = integrate(loop, record.bits[0], 0.6, 12)
    assert np.max(np.abs(record.trace[0] - reference)) < 1e-7


def test_batch_equals_single_runs():
    loops = [Loop(**BASE), Loop(**dict(BASE, c1=5e-12), offset=-0.013)]
    both = simulate(loops, 3000, [0.5, 1.2])
    for index, (loop, vin) in enumerate(zip(loops, (0.5, 1.2))):
        alone = simulate(loop, 3000, [vin])
        assert np.array_equal(both.bits[index], alone.bits[0])


def test_a_batch_of_different_nodes_fails():
    # both reduce to three nodes, but the second holds rin's inner node where the first holds VCM
    with_divider = Loop(**BASE, divider=1e6, decoupling=2e-12)
    with_body = Loop(**BASE, rin_body=20e-15)
    with pytest.raises(ValueError, match="same nodes"):
        simulate([with_divider, with_body], 100, 0.45)


@pytest.mark.parametrize("averages_from", [2.5, -1, 100, True])
def test_averages_from_outside_the_record_or_not_whole_fails(averages_from):
    with pytest.raises(ValueError):
        simulate(Loop(**BASE), 100, 0.45, averages_from=averages_from)


def test_averages_from_the_last_period_is_taken():
    record = simulate(Loop(**BASE), 100, 0.45, averages_from=99)
    assert np.isfinite(record.means["x"][0])


def test_each_bit_is_y_above_the_trip_point():
    record = simulate(Loop(**BASE), 400, 0.7, trace=True)
    assert np.array_equal(record.bits[0] == 1, record.trace[0] > 0.9)


def test_a_ramp_input_is_sampled_in_its_own_period():
    # The loop holds the input at the middle of each part of a period, which on this ramp leaves Y
    # within 2.2 uV of the fine integration. A ramp half a period late moves Y by about 0.4 mV.
    loop = Loop(**BASE)
    slope = 1.2 / (12 * loop.period)

    def ramp(t):
        return 0.3 + slope * t

    record = simulate(loop, 12, ramp, trace=True)
    reference = integrate(loop, record.bits[0], ramp, 12)
    assert np.max(np.abs(record.trace[0] - reference)) < 1e-5
    for late in (0.5, 1.0):
        shifted = integrate(loop, record.bits[0], lambda t: ramp(t - late * loop.period), 12)
        assert np.max(np.abs(record.trace[0] - shifted)) > 1e-4


def test_density_follows_the_input():
    inputs = [0.2, 0.9, 1.6]
    record = simulate([Loop(**BASE)] * 3, 12000, inputs, averages_from=2000)
    density = record.bits[:, 2000:].mean(axis=1)
    assert np.allclose(density, np.array(inputs) / 1.8, atol=0.01)


def test_charge_balance_gives_the_density_from_the_mean_of_x():
    # With Rin = Rfb the mean currents cancel: density VDD = VDD + VIN - 2 mean(X). The charge left
    # on C1 and C2 at the window's ends gives about 0.2 mV on 27,000 periods, so the window is long.
    record = simulate(Loop(**BASE), 120000, [0.45], averages_from=3000)
    density = record.bits[0, 3000:].mean()
    assert density * 1.8 == pytest.approx(1.8 + 0.45 - 2 * record.means["x"][0], abs=0.1e-3)


def test_a_body_capacitance_lumps_half_a_segment_at_each_end():
    network = Network()
    network.node("a", 1e-12)
    network.node("b", 1e-12)
    network.ladder("a", "b", 1e3, 0.4e-12, 2, "r")
    assert network.capacitance["a"] == pytest.approx(1.1e-12, rel=1e-9, abs=0)
    assert network.capacitance["r1"] == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert network.capacitance["b"] == pytest.approx(1.1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("field, value", [("rin", 0), ("c2", -1e-12), ("delay", 1.0), ("delay", -0.1),
                                          ("ron_high", -1.0), ("rfb_segments", 0), ("rin", float("nan")),
                                          ("divider", 1e6), ("decoupling", 2e-12)])
def test_bad_values_raise(field, value):
    with pytest.raises(ValueError):
        Loop(**dict(BASE, **{field: value}))


@pytest.mark.parametrize("arguments", [dict(periods=0), dict(vin=[0.1, 0.2]), dict(vin=float("nan")),
                                       dict(start="cold"), dict(averages_from=10)])
def test_bad_runs_raise(arguments):
    given = dict(loops=Loop(**BASE), periods=10, vin=0.9, **{})
    given.update(arguments)
    with pytest.raises(ValueError):
        simulate(**given)


def test_loops_of_a_batch_share_the_clock():
    with pytest.raises(ValueError):
        simulate([Loop(**BASE), Loop(**BASE, clock=10e6)], 10, 0.9)


def test_loops_of_a_batch_share_the_delay():
    with pytest.raises(ValueError):
        simulate([Loop(**BASE), Loop(**BASE, delay=0.25)], 10, 0.9)


def test_expm_of_a_diagonal_matrix():
    assert np.allclose(expm(np.diag([-3.0, 0.5])), np.diag([math.exp(-3.0), math.exp(0.5)]))


def test_lowpass_has_unity_gain_at_dc():
    out = lowpass(np.r_[0.0, np.ones(20000)], 1e-7, 16e3, 0.33)
    assert out[-1] == pytest.approx(1.0, abs=1e-6)


def test_lowpass_at_its_corner_has_gain_q():
    # H(j w0) = -j Q, so a sine at 16 kHz comes out at 0.33 of its amplitude
    step = 1e-7
    t = np.arange(200000) * step
    out = lowpass(np.sin(2 * math.pi * 16e3 * t), step, 16e3, 0.33)
    settled = out[100000:]
    assert (settled.max() - settled.min()) / 2 == pytest.approx(0.33, rel=0.01)


def test_lowpass_rejects_garbled_levels():
    with pytest.raises(ValueError):
        lowpass([0.0, float("nan")], 1e-7, 16e3, 0.33)
    with pytest.raises(ValueError):
        lowpass([], 1e-7, 16e3, 0.33)
