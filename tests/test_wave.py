# Waveform tests

from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.wave import crossings, read_table

CASES = Path(__file__).parent / "cases"


def test_ramp_crossing_is_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.6, 1.2, 1.8])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.5e-9])
    assert crossings(t, v, 0.9, "fall").size == 0


def test_rising_and_falling_edges_are_told_apart():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 250e6 * t)
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx([4e-9, 8e-9], abs=2e-12)
    assert fall == pytest.approx([2e-9, 6e-9, 10e-9][:fall.size], abs=2e-12)
    assert fall[0] < rise[0]


def test_unknown_edge_name_fails():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError):
        crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")


def test_table_is_read_by_column_name():
    table = read_table(CASES / "wrdata_two_columns.txt")
    assert list(table) == ["time", "v(cap)"]
    assert table["v(cap)"][2] == pytest.approx(0.62)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)
