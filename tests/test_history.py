# Stretched time and history tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.history import history_spread, stretched_times
from dsmeas.schedule import Frame, edge_time

LEVEL = 0.9
FRAMES = [Frame("first", 2.13e-9, 8), Frame("twin", 2.13e-9, 34)]
TIME = np.arange(0, 250e-9, 5e-12)


def square(start, stop):
    return np.where((TIME >= start) & (TIME < stop), 1.8, 0.0)


def frame_table(stretched_s, gate_delay_s=1.28e-9):
    """Gate low over each charge window, comp low from the stretched time after the stop for 8 ns."""
    gate = np.full_like(TIME, 1.8)
    comp = np.full_like(TIME, 1.8)
    for frame, stretch in zip(FRAMES, stretched_s):
        stop = edge_time(frame.edge) + gate_delay_s
        gate -= square(frame.photon_s + gate_delay_s, stop)
        comp -= square(stop + stretch, stop + stretch + 8e-9)
    return {"time": TIME, "v(gate)": gate, "v(comp)": comp}


def test_stretched_time_runs_from_the_gate_rise_to_the_comp_fall():
    result = stretched_times(frame_table([38.9e-9, 38.8e-9]), "v(gate)", "v(comp)", LEVEL, FRAMES)
    assert result == pytest.approx([38.9e-9, 38.8e-9], abs=10e-12)


def test_inverted_gate_fails():
    table = frame_table([38.9e-9, 38.8e-9])
    table["v(gate)"] = 1.8 - table["v(gate)"]
    with pytest.raises(MeasurementError):
        stretched_times(table, "v(gate)", "v(comp)", LEVEL, FRAMES)


def test_comp_low_at_the_stop_fails():
    table = frame_table([38.9e-9, 38.8e-9])
    table["v(comp)"] = 1.8 - table["v(comp)"]
    with pytest.raises(MeasurementError, match="already low"):
        stretched_times(table, "v(gate)", "v(comp)", LEVEL, FRAMES)


def test_comp_that_never_falls_fails():
    table = frame_table([38.9e-9, 38.8e-9])
    table["v(comp)"] = np.full_like(TIME, 1.8)
    with pytest.raises(MeasurementError, match="never falls"):
        stretched_times(table, "v(gate)", "v(comp)", LEVEL, FRAMES)


def test_missing_charge_fails():
    table = frame_table([38.9e-9, 38.8e-9])
    table["v(gate)"] = np.full_like(TIME, 1.8)
    with pytest.raises(MeasurementError, match="0 charge starts"):
        stretched_times(table, "v(gate)", "v(comp)", LEVEL, FRAMES)


def test_missing_column_fails():
    table = frame_table([38.9e-9, 38.8e-9])
    del table["v(comp)"]
    with pytest.raises(MeasurementError, match="lacks v\\(comp\\)"):
        stretched_times(table, "v(gate)", "v(comp)", LEVEL, FRAMES)


@pytest.mark.parametrize("others", [[38.95e-9, 38.86e-9], [38.86e-9, 38.95e-9]])
def test_spread_takes_the_largest_in_either_order(others):
    assert history_spread(38.8e-9, others) == pytest.approx(150e-12, abs=1e-15)


def test_spread_counts_a_short_frame_like_a_long_one():
    assert history_spread(38.8e-9, [38.7e-9, 38.85e-9]) == pytest.approx(100e-12, abs=1e-15)
    assert history_spread(38.8e-9, [38.6e-9, 38.85e-9]) == pytest.approx(200e-12, abs=1e-15)


@pytest.mark.parametrize("reference, others", [
    (38.8e-9, []),
    (np.nan, [38.8e-9]),
    (38.8e-9, [np.nan]),
    (0.0, [38.8e-9]),
    (38.8e-9, [-1e-9]),
])
def test_missing_or_garbled_times_fail(reference, others):
    with pytest.raises(MeasurementError):
        history_spread(reference, others)
