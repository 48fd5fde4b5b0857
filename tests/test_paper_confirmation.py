import pytest

from poise_sigma.sizing import paper, study


@pytest.fixture(scope="module")
def ramp(tmp_path_factory):
    # the whole 10 ms ramp at 10 MHz, 100,000 periods, 30 to 53 s of ngspice
    return paper.run(tmp_path_factory.mktemp("paper"))


@pytest.fixture(scope="module")
def compared(ramp):
    return study.compare_paper(ramp, study.PAPER_DELAY)


def test_numpy_loop_agrees_with_ngspice_on_the_filtered_ramp(compared):
    assert compared["worst_pct"] < 1.0


def test_both_bit_densities_are_half_over_the_ramp(compared):
    assert compared["density_ngspice"] == pytest.approx(0.5, abs=0.005)
    assert compared["density_numpy"] == pytest.approx(0.5, abs=0.005)


def test_bit_densities_follow_the_ramp_in_its_first_and_last_quarter(compared):
    # a ramp run backwards or an error symmetric about mid-scale also gives 0.5 over the whole ramp
    for first, last in (compared["quarters_ngspice"], compared["quarters_numpy"]):
        assert first == pytest.approx(0.125, abs=0.005)
        assert last == pytest.approx(0.875, abs=0.005)


def test_numpy_and_ngspice_bits_agree_through_one_filter(compared):
    # Both bit streams through the study's filter, which leaves out the filters' own 0.17 %
    # difference. This reads 0.23 % at the deck's delay and 0.48 % with a half-period delay, which
    # the 1 % on the filtered ramp alone does not tell apart.
    assert compared["loop_pct"] < 0.35


def test_a_half_period_delay_is_told_apart_through_one_filter(ramp):
    assert study.compare_paper(ramp, 0.5)["loop_pct"] > 0.35


def test_python_filter_agrees_with_the_decks_filter(compared):
    # the same ngspice bits through the study's filter and through the deck's s_xfer
    assert compared["filter_check_pct"] < 0.2


def test_noise_above_the_band_agrees_between_ngspice_and_numpy(ramp):
    # octaves from 20 to 640 kHz over the middle of the ramp; 3 dB is a factor of 2 in power
    noise = study.paper_noise(ramp.bits, study.PAPER_DELAY)
    for ngspice, numpy, derived in zip(noise["noise_ngspice_db"], noise["noise_numpy_db"], noise["noise_full_db"]):
        assert abs(ngspice - numpy) < 3.0
        assert abs(derived - numpy) < 3.0
