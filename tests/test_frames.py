# Code read-back tests

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.frames import assign, gate_intervals, read_codes
from dsmeas.schedule import Frame, edge_time

LEVEL = 0.9
FRAMES = [Frame("main", 1e-9, 8), Frame("main", 3e-9, 34)]


def square(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.8, 0.0)


def code_table(events, stop=250e-9):
    """Valid pulses of one clock with the code and overflow bits held from each pulse on."""
    time = np.arange(0, stop, 10e-12)
    table = {"time": time, "v(valid)": np.zeros_like(time), "v(overflow)": np.zeros_like(time)}
    for bit in range(5):
        table[f"v(code{bit})"] = np.zeros_like(time)
    for index, (at, code, overflow) in enumerate(events):
        until = events[index + 1][0] if index + 1 < len(events) else stop
        table["v(valid)"] += square(time, at, at + 4e-9)
        table["v(overflow)"] += square(time, at, until) * overflow
        for bit in range(5):
            table[f"v(code{bit})"] += square(time, at, until) * ((code >> bit) & 1)
    return table


def test_codes_are_read_in_the_valid_pulse():
    events = read_codes(code_table([(80e-9, 19, False), (190e-9, 6, True)]), LEVEL)
    assert [(code, overflow) for _, code, overflow in events] == [(19, False), (6, True)]
    assert events[0][0] == pytest.approx(80e-9, abs=20e-12)


def test_each_frame_takes_the_code_after_its_photon():
    events = [(80e-9, 12, False), (190e-9, 19, False)]
    assert assign(FRAMES, events) == [(12, False), (19, False)]


def test_lost_code_fails():
    with pytest.raises(MeasurementError, match="no code"):
        assign(FRAMES, [(80e-9, 12, False)])


def test_code_without_photon_fails():
    with pytest.raises(MeasurementError, match="no photon"):
        assign(FRAMES, [(10e-9, 3, False), (80e-9, 12, False), (190e-9, 19, False)])


def test_two_codes_in_one_frame_fail():
    with pytest.raises(MeasurementError, match="two codes"):
        assign(FRAMES, [(60e-9, 12, False), (80e-9, 12, False), (190e-9, 19, False)])


def gate_table(windows):
    time = np.arange(0, 250e-9, 5e-12)
    value = np.full_like(time, 1.8)
    for start, stop in windows:
        value -= square(time, start, stop)
    return {"time": time, "v(gate)": value}


def test_gate_interval_runs_from_fall_to_rise():
    windows = [(FRAMES[0].photon_s + 0.6e-9, edge_time(8) + 0.6e-9),
               (FRAMES[1].photon_s + 0.6e-9, edge_time(34) + 0.6e-9)]
    result = gate_intervals(gate_table(windows), "v(gate)", LEVEL, FRAMES)
    assert result == pytest.approx([1e-9, 3e-9], abs=10e-12)


def test_inverted_gate_fails():
    table = gate_table([(FRAMES[0].photon_s, edge_time(8)), (FRAMES[1].photon_s, edge_time(34))])
    table["v(gate)"] = 1.8 - table["v(gate)"]
    with pytest.raises(MeasurementError):
        gate_intervals(table, "v(gate)", LEVEL, FRAMES)


def test_missing_charge_fails():
    table = gate_table([(FRAMES[0].photon_s, edge_time(8))])
    with pytest.raises(MeasurementError, match="0 charge starts"):
        gate_intervals(table, "v(gate)", LEVEL, FRAMES)
