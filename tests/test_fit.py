# Stretch fit tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.fit import stretch_fit

INPUT = np.linspace(0.3e-9, 4.3e-9, 21)


def test_straight_line_gives_slope_and_zero_inl():
    k, inl = stretch_fit(INPUT, 14.0 * INPUT + 7e-9)
    assert k == pytest.approx(14.0, rel=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_slope_of_seven_is_not_fourteen():
    k, _ = stretch_fit(INPUT, 7.0 * INPUT)
    assert k == pytest.approx(7.0, rel=1e-9)


def test_falling_line_gives_negative_slope():
    k, _ = stretch_fit(INPUT, -14.0 * INPUT + 80e-9)
    assert k == pytest.approx(-14.0, rel=1e-9)


def test_one_bent_point_gives_known_inl():
    stretched = 14.0 * INPUT
    stretched[10] += 0.01 * 14.0 * 4e-9
    _, inl = stretch_fit(INPUT, stretched)
    # The fit takes 1/21 of the bump into its offset and a little into its slope
    assert 0.9 < inl < 1.0


def test_inl_follows_the_larger_deviation_in_either_order():
    up = 14.0 * INPUT
    up[3] += 0.5e-9
    up[15] -= 0.2e-9
    down = 14.0 * INPUT
    down[3] -= 0.2e-9
    down[15] += 0.5e-9
    # The 0.5 ns bump alone is 0.89 % of span, the 0.2 ns one 0.36 %
    for stretched in (up, down):
        assert 0.7 < stretch_fit(INPUT, stretched)[1] < 0.95


def test_order_of_points_does_not_matter():
    stretched = 14.0 * INPUT + 1e-10 * np.sin(INPUT * 1e9)
    shuffle = np.random.default_rng(5).permutation(INPUT.size)
    assert stretch_fit(INPUT[shuffle], stretched[shuffle]) == pytest.approx(stretch_fit(INPUT, stretched))


@pytest.mark.parametrize("input_s, stretched_s", [
    ([], []),
    ([1e-9, 2e-9], [14e-9, 28e-9]),
    ([1e-9, 2e-9, 3e-9], [14e-9, 28e-9]),
    ([1e-9, 2e-9, 3e-9], [14e-9, float("nan"), 42e-9]),
    ([1e-9, 1e-9, 3e-9], [14e-9, 14e-9, 42e-9]),
    ([1e-9, 2e-9, 3e-9], [5e-9, 5e-9, 5e-9]),
])
def test_missing_or_garbled_input_fails(input_s, stretched_s):
    with pytest.raises(MeasurementError):
        stretch_fit(input_s, stretched_s)


def test_intercept_known_answer_and_sign():
    from dsmeas.fit import stretch_intercept
    assert stretch_intercept(INPUT, 14.0 * INPUT + 7e-9) == pytest.approx(7e-9, rel=1e-9)
    assert stretch_intercept(INPUT, 14.0 * INPUT - 7e-9) == pytest.approx(-7e-9, rel=1e-9)
    assert stretch_intercept(INPUT[::-1], 14.0 * INPUT[::-1] + 3.5e-9) == pytest.approx(3.5e-9, rel=1e-9)


def test_intercept_rejects_short_or_garbled_input():
    from dsmeas.fit import stretch_intercept
    with pytest.raises(MeasurementError):
        stretch_intercept(INPUT[:2], INPUT[:2])
    with pytest.raises(MeasurementError):
        stretch_intercept(INPUT, np.full_like(INPUT, np.nan))
