# Tests of the timeout margin

import pytest

from dsmeas import MeasurementError
from dsmeas.timeout import arming_search, timeout_margin


def test_known_answer():
    # 76 ns to the last deciding clock, less 0.5 ns of window delay and 70 ns of stretch
    margin, stretched, clock_to_stop = timeout_margin(6e-9, 6.5e-9, 10e-9, 80e-9)
    assert stretched == pytest.approx(70e-9)
    assert clock_to_stop == pytest.approx(0.5e-9)
    assert margin == pytest.approx(5.5e-9)


def test_a_later_trip_costs_margin_one_for_one():
    early, _, _ = timeout_margin(6e-9, 6.5e-9, 10e-9, 80e-9)
    late, _, _ = timeout_margin(6e-9, 6.5e-9, 10e-9, 82e-9)
    assert early - late == pytest.approx(2e-9)


def test_overrun_gives_negative_margin():
    margin, _, _ = timeout_margin(6e-9, 6.5e-9, 10e-9, 90e-9)
    assert margin == pytest.approx(-4.5e-9)


@pytest.mark.parametrize("args", [
    (6.5e-9, 6e-9, 10e-9, 80e-9),   # window stop before its clock edge
    (6e-9, 9e-9, 10e-9, 80e-9),     # longer than half a clock
    (6e-9, 6.5e-9, 10e-9, 9e-9),    # trip before the stop
])
def test_swapped_or_impossible_edges_fail(args):
    with pytest.raises(MeasurementError):
        timeout_margin(*args)


def test_search_returns_the_caught_lead():
    assert arming_search(0.1e-9, 0.9e-9, 0.5625e-9, 0.575e-9) == pytest.approx(0.575e-9)


@pytest.mark.parametrize("args", [
    (0.1e-9, 0.9e-9, 0.8875e-9, 0.9e-9),    # never caught: the delay is above the range
    (0.1e-9, 0.9e-9, 0.1e-9, 0.1125e-9),    # always caught: the delay is below the range
    (0.1e-9, 0.9e-9, 0.575e-9, 0.5625e-9),  # caught and missed swapped
    (0.9e-9, 0.1e-9, 0.5625e-9, 0.575e-9),  # bounds swapped
])
def test_search_outside_its_bounds_fails(args):
    with pytest.raises(MeasurementError):
        arming_search(*args)
