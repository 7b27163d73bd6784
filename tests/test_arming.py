# Arming delay tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.arming import arming_boundary

OFFSETS = np.arange(0.15e-9, 0.66e-9, 0.05e-9)


def probe_codes(delay_s):
    return [int((t + (4e-9 if t < delay_s else 0)) * 3.5e9 + 4) for t in OFFSETS]


@pytest.mark.parametrize("delay_s", [0.22e-9, 0.31e-9, 0.58e-9])
def test_boundary_is_found_within_half_a_step(delay_s):
    assert arming_boundary(OFFSETS, probe_codes(delay_s)) == pytest.approx(delay_s, abs=0.026e-9)


def test_reversed_listing_gives_the_same_boundary():
    codes = probe_codes(0.31e-9)
    assert arming_boundary(OFFSETS[::-1], codes[::-1]) == pytest.approx(arming_boundary(OFFSETS, codes))


def test_no_transition_fails():
    with pytest.raises(MeasurementError, match="no stop moved"):
        arming_boundary(OFFSETS, probe_codes(0.05e-9))


def test_two_transitions_fail():
    codes = probe_codes(0.31e-9)
    codes[-1] += 14
    codes[-2] += 14
    with pytest.raises(MeasurementError):
        arming_boundary(OFFSETS, codes)


def test_swapped_edge_fails():
    codes = probe_codes(0.31e-9)
    with pytest.raises(MeasurementError, match="later photon"):
        arming_boundary(OFFSETS, codes[::-1])


def test_missing_code_fails():
    codes = probe_codes(0.31e-9)
    codes[4] = None
    with pytest.raises(MeasurementError):
        arming_boundary(OFFSETS, codes)
