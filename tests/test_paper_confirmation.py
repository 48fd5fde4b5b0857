import pytest

from poise_sigma.sizing import paper, study


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    # the whole 10 ms ramp at 10 MHz, 100,000 periods, about 30 s of ngspice
    run = paper.run(tmp_path_factory.mktemp("paper"))
    return study.compare_paper(run, study.PAPER_DELAY)


def test_numpy_loop_agrees_with_ngspice_on_the_filtered_ramp(compared):
    assert compared["worst_pct"] < 1.0


def test_both_bit_densities_are_half_over_the_ramp(compared):
    assert compared["density_ngspice"] == pytest.approx(0.5, abs=0.005)
    assert compared["density_numpy"] == pytest.approx(0.5, abs=0.005)


def test_python_filter_agrees_with_the_decks_filter(compared):
    # the same ngspice bits through the study's filter and through the deck's s_xfer
    assert compared["filter_check_pct"] < 0.2
