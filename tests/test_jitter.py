# Jitter estimate tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.jitter import combine_rms, integrated_rms, ktc_rms_v, window_charge_rms

FREQ = np.geomspace(1e3, 1e11, 801)


@pytest.mark.parametrize("window_s", [4.3e-9, 60e-9])
def test_white_current_over_window_gives_s_t_over_2(window_s):
    density = 1e-12
    expected = np.sqrt(density ** 2 * window_s / 2)
    assert window_charge_rms(FREQ, np.full(FREQ.size, density), window_s) == pytest.approx(expected, rel=0.03)


def test_charge_grows_as_root_of_window():
    white = np.full(FREQ.size, 1e-12)
    ratio = window_charge_rms(FREQ, white, 60e-9) / window_charge_rms(FREQ, white, 15e-9)
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_ktc_at_170_ff_and_25_c():
    assert ktc_rms_v(170e-15, 25.0) == pytest.approx(156.0e-6, rel=0.01)


def test_integrated_white_noise():
    f = np.linspace(1.0, 1e6 + 1.0, 1001)
    assert integrated_rms(f, np.full(f.size, 1e-9)) == pytest.approx(1e-6, rel=1e-6)


def test_combination_is_root_sum_of_squares():
    assert combine_rms([3.0, 4.0]) == pytest.approx(5.0)
    assert combine_rms([4.0, 3.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("freq, density", [
    ([1e3], [1e-12]),
    ([1e3, 1e4], [1e-12]),
    ([1e4, 1e3], [1e-12, 1e-12]),
    ([0.0, 1e3], [1e-12, 1e-12]),
    ([1e3, 1e4], [1e-12, float("nan")]),
    ([1e3, 1e4], [1e-12, -1e-12]),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(MeasurementError):
        window_charge_rms(freq, density, 60e-9)


def test_negative_part_fails():
    with pytest.raises(MeasurementError):
        combine_rms([1.0, -1.0])
