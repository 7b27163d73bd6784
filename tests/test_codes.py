# Code error tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.codes import LSB_S, code_error, monotonic

INTERVALS = np.linspace(0.75e-9, 4.05e-9, 16)


def ideal_codes(intervals, gain=1.0, offset=4.3):
    return [int(np.floor(gain * t / LSB_S + offset)) for t in intervals]


def test_ideal_quantiser_stays_within_half_an_lsb():
    error, offset = code_error(INTERVALS, ideal_codes(INTERVALS))
    assert error <= 0.5
    assert 3.3 < offset < 4.3


def test_one_lsb_is_286_ps():
    assert LSB_S == pytest.approx(285.714e-12, rel=1e-5)


def test_double_gain_fails_by_many_lsb():
    error, _ = code_error(INTERVALS, ideal_codes(INTERVALS, gain=2.0, offset=0.0))
    assert error > 5


def test_constant_offset_is_removed():
    shifted = [code + 3 for code in ideal_codes(INTERVALS)]
    assert code_error(INTERVALS, shifted)[0] == pytest.approx(code_error(INTERVALS, ideal_codes(INTERVALS))[0])


def test_single_wrong_code_is_seen_in_either_position():
    for index in (2, 13):
        codes = ideal_codes(INTERVALS)
        codes[index] += 3
        assert code_error(INTERVALS, codes)[0] >= 1.4


def test_monotonic_codes():
    assert monotonic(INTERVALS, ideal_codes(INTERVALS))


def test_falling_code_is_not_monotonic_in_either_position():
    for index in (1, 14):
        codes = ideal_codes(INTERVALS)
        codes[index] = codes[index - 1] - 1
        assert not monotonic(INTERVALS, codes)


def test_reversed_listing_is_sorted_by_interval():
    codes = ideal_codes(INTERVALS)
    assert monotonic(INTERVALS[::-1], codes[::-1])
    assert not monotonic(INTERVALS, codes[::-1])


@pytest.mark.parametrize("codes", [
    [None] + list(range(15)),
    [32] + list(range(15)),
    [-1] + list(range(15)),
    [1.5] + list(range(15)),
    list(range(15)),
])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        code_error(INTERVALS, codes)
