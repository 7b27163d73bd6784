# Power-up measurement tests

import re
from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.powerup import RAMPS_S, final_high, latest_settle, named_columns, settle_time

BENCH = Path(__file__).parent.parent / "benches" / "powerup.sp"
TIME = np.linspace(0, 60e-6, 60001)


def settling(final_v, ramp_end_s, tau_s, kick_v=0.2):
    """A line that ramps with its supply, then decays to its final value from a kick at the ramp's end."""
    ramp = final_v * np.clip(TIME / ramp_end_s, 0, 1)
    decay = kick_v * np.exp(-(TIME - ramp_end_s) / tau_s) * (TIME >= ramp_end_s)
    return ramp + decay


def test_exponential_settling_has_the_known_time():
    # 0.2 V decaying with 2 us reaches 1 mV after 2 us x ln(200)
    value = settling(0.8, 1e-6, 2e-6)
    assert settle_time(TIME, value, 1e-6) == pytest.approx(2e-6 * np.log(200), abs=5e-9)


def test_time_counts_from_the_end_of_the_ramp():
    value = settling(0.8, 10e-6, 2e-6)
    assert settle_time(TIME, value, 10e-6) == pytest.approx(2e-6 * np.log(200), abs=5e-9)
    assert settle_time(TIME, value, 0) == pytest.approx(10e-6 + 2e-6 * np.log(200), abs=5e-9)


def test_undershoot_counts_like_overshoot():
    assert settle_time(TIME, settling(0.8, 1e-6, 2e-6, kick_v=-0.2), 1e-6) == pytest.approx(
        2e-6 * np.log(200), abs=5e-9)


def test_a_wider_band_settles_earlier():
    value = settling(0.8, 1e-6, 2e-6)
    assert settle_time(TIME, value, 1e-6, band_v=2e-3) == pytest.approx(2e-6 * np.log(100), abs=5e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_latest_line_wins_in_either_order(order):
    taus = {"slow": 4e-6, "fast": 1e-6}
    lines = {name: settling(0.8, 1e-6, taus[name]) for name in order}
    time_s, name = latest_settle(TIME, lines, 1e-6)
    assert name == "slow"
    assert time_s == pytest.approx(4e-6 * np.log(200), abs=5e-9)


def test_line_that_never_settles_fails():
    value = settling(0.8, 1e-6, 2e-6) + 5e-3 * np.sin(TIME / 1e-6)
    with pytest.raises(MeasurementError, match="inside its band"):
        settle_time(TIME, value, 1e-6)


def test_dead_line_fails():
    with pytest.raises(MeasurementError, match="never ramped"):
        settle_time(TIME, np.zeros_like(TIME), 1e-6)


@pytest.mark.parametrize("value", [np.ones(5), np.full_like(TIME, np.nan)])
def test_garbled_line_fails(value):
    with pytest.raises(MeasurementError):
        settle_time(TIME, value, 1e-6)


def test_ramp_end_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        settle_time(TIME, settling(0.8, 1e-6, 2e-6), 100e-6)


def test_missing_column_fails():
    table = {"time": TIME, "v(a)": TIME}
    assert list(named_columns(table, ["v(a)"])) == ["v(a)"]
    with pytest.raises(MeasurementError, match="lacks v\\(b\\)"):
        named_columns(table, ["v(a)", "v(b)"])


def test_output_level_at_the_end():
    assert final_high(np.array([0.0, 1.8]), 0.9)
    assert not final_high(np.array([1.8, 0.0]), 0.9)
    with pytest.raises(MeasurementError):
        final_high(np.array([]), 0.9)


def test_ramps_match_the_bench():
    copies = dict(re.findall(r"^x(\w+) \w+ powerup_copy ramp=(\S+)$", BENCH.read_text(), re.MULTILINE))
    units = {"n": 1e-9, "u": 1e-6}
    assert {name: float(text[:-1]) * units[text[-1]] for name, text in copies.items()} == pytest.approx(RAMPS_S)
