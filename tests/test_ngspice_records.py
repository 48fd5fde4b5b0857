"""Reading the decimator's bits from a record of CLK and DOUT, and the project's folder in a deck."""

import numpy as np
import pytest

from poise_sigma import ngspice

VDD = 1.8


def record():
    """CLK rising through VDD/2 at 35 and 85 ns on 10 ns ramps, DOUT high from 60 ns."""
    time = np.array([0, 30, 40, 50, 60, 61, 80, 90, 100]) * 1e-9
    clk = np.array([0, 0, VDD, VDD, 0, 0, 0, VDD, VDD])
    dout = np.array([0, 0, 0, 0, 0, VDD, VDD, VDD, VDD])
    return time, clk, dout


def test_edges_interpolated():
    time, clk, _ = record()
    assert ngspice.rising_edges(time, clk, VDD) == pytest.approx([35e-9, 85e-9], abs=1e-15)


def test_bits_at_each_edge():
    assert list(ngspice.rising_edge_bits(*record(), VDD)) == [0, 1]


@pytest.mark.parametrize("after, bits", [(34e-9, [0, 1]), (36e-9, [1]), (84.9e-9, [1])])
def test_bits_after_a_time(after, bits):
    assert list(ngspice.rising_edge_bits(*record(), VDD, after=after)) == bits


@pytest.mark.parametrize("after", [85.1e-9, 1e-6])
def test_no_edge_after_the_time(after):
    with pytest.raises(ngspice.SimulationError, match="no rising edge of CLK after"):
        ngspice.rising_edge_bits(*record(), VDD, after=after)


def test_no_edge_at_all():
    time, clk, dout = record()
    with pytest.raises(ngspice.SimulationError, match="no rising edge of CLK$"):
        ngspice.rising_edge_bits(time, np.zeros_like(clk), dout, VDD)


def test_dout_at_mid_rail():
    time, clk, dout = record()
    with pytest.raises(ngspice.SimulationError, match="too near mid-rail"):
        ngspice.rising_edge_bits(time, clk, np.full_like(dout, VDD / 2), VDD)


def test_rooted():
    text = ngspice.rooted('.model decimator d_cosim simulation="$ROOT/build/cosim/sinc3.so"')
    assert text == f'.model decimator d_cosim simulation="{ngspice.PROJECT}/build/cosim/sinc3.so"'
    assert (ngspice.PROJECT / "rtl" / "sinc3.v").is_file()
