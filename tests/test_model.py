# Tests of the model parameters and the model

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.model import (NAMES, capacitance, core_parameters, fit_current, format_parameters,
                          source_and_sink, static_trip, window_parameters)

ROOT = Path(__file__).parent.parent
MODEL = [ROOT / "model/ds_model_parameters.sv", ROOT / "model/ds_model_core.sv", ROOT / "model/ds_model.sv"]


# Currents

def test_current_fit_known_answer():
    level = np.arange(0.5, 1.001, 0.02)
    current = 14e-6 - 50e-9 * (level - 0.6)
    at_vref, slope = fit_current(level, current)
    assert at_vref == pytest.approx(14e-6, rel=1e-9)
    assert slope == pytest.approx(-50e-9, rel=1e-6)


def test_current_fit_needs_the_whole_range():
    level = np.arange(0.5, 0.7, 0.02)
    with pytest.raises(MeasurementError):
        fit_current(level, 14e-6 + 0 * level)


def test_current_fit_refuses_nan():
    level = np.arange(0.5, 1.001, 0.02)
    current = np.full(level.shape, 14e-6)
    current[5] = np.nan
    with pytest.raises(MeasurementError):
        fit_current(level, current)


def sweep(current):
    level = np.arange(0.5, 1.001, 0.02)
    return {"v-sweep": level, "i(vcap)": current(level)}


def test_source_and_sink_signs():
    source = sweep(lambda v: 14e-6 - 40e-9 * (v - 0.6))
    sink = sweep(lambda v: -(1e-6 + 0.2e-9 * (v - 0.6)))
    i_source, g_source, i_sink, g_sink = source_and_sink(source, sink)
    assert i_source == pytest.approx(14e-6)
    assert g_source == pytest.approx(40e-9, rel=1e-6)
    assert i_sink == pytest.approx(1e-6)
    assert g_sink == pytest.approx(0.2e-9, rel=1e-5)


def test_swapped_sweeps_fail():
    source = sweep(lambda v: 14e-6 + 0 * v)
    sink = sweep(lambda v: -1e-6 + 0 * v)
    with pytest.raises(MeasurementError):
        source_and_sink(sink, source)


# Comparator trip

def trip_sweep(trip_v):
    level = np.arange(0.600, 0.5749, -0.00025)
    return level, np.where(level > trip_v, 1.8, 0.0)


def test_static_trip_known_answer():
    level, output = trip_sweep(0.5876)
    assert static_trip(level, output, 0.9) == pytest.approx(0.5876, abs=0.00013)


def test_static_trip_takes_the_first_fall():
    level, output = trip_sweep(0.5876)
    output[level < 0.580] = 1.8
    output[level < 0.578] = 0.0
    assert static_trip(level, output, 0.9) == pytest.approx(0.5876, abs=0.00013)


def test_static_trip_refuses_a_rising_sweep():
    level, output = trip_sweep(0.5876)
    with pytest.raises(MeasurementError):
        static_trip(level[::-1], output[::-1], 0.9)


@pytest.mark.parametrize("output", [np.full(101, 1.8), np.zeros(101)])
def test_static_trip_needs_a_fall(output):
    level = np.arange(0.600, 0.5749, -0.00025)
    with pytest.raises(MeasurementError):
        static_trip(level, output[:level.size], 0.9)


# Capacitance

def test_capacitance_known_answer():
    time = np.arange(0, 4e-9, 10e-12)
    level = 0.6 + 14e-6 / 240e-15 * time
    value = capacitance(time, level, lambda v: np.full(v.shape, 14e-6), 0.5e-9, 3.5e-9)
    assert value == pytest.approx(240e-15, rel=1e-6)


def test_capacitance_refuses_opposite_current():
    time = np.arange(0, 4e-9, 10e-12)
    level = 0.6 + 14e-6 / 240e-15 * time
    with pytest.raises(MeasurementError):
        capacitance(time, level, lambda v: np.full(v.shape, -14e-6), 0.5e-9, 3.5e-9)


# Two conversions of an ideal core

SUPPLY = 1.8
TRIP = 0.588


def conversion(interval, c_charge=245e-15, c_discharge=235e-15, i_source=14e-6, i_sink=1e-6, lag=0.2e-9,
               comp_delay=3.4e-9, rest=0.5985, settle=0.0, jump=0.0):
    """Waveforms of one conversion with ideal currents, switch lags and comparator delays."""
    time = np.arange(0, 120e-9, 10e-12)
    charge_on, charge_off, restore = 5e-9, 5e-9 + interval, 100e-9
    gate_on, gate_off, sink_on = charge_on + lag, charge_off + lag, charge_off + lag
    charged = rest + i_source * interval / c_charge
    peak = charged + jump
    level = np.full(time.shape, rest)
    rising = (time >= gate_on) & (time < gate_off)
    level[rising] = rest + i_source * (time[rising] - gate_on) / c_charge
    level[(time >= gate_off) & (time < sink_on + settle)] = charged
    falling = (time >= sink_on + settle) & (time < restore)
    level[falling] = peak - i_sink * (time[falling] - sink_on - settle) / c_discharge
    level[time >= restore] = 0.6
    level[time < 3e-9] = 0.6
    cap_falls = sink_on + settle + (peak - TRIP) * c_discharge / i_sink

    def logic(on, off=None):
        high = time >= on
        if off is not None:
            high &= time < off
        return np.where(high, SUPPLY, 0.0)

    return {
        "time": time,
        "v(cap)": level,
        "v(charge)": logic(charge_on, charge_off),
        "v(discharge)": logic(charge_off, restore),
        "v(reset_cap)": SUPPLY - logic(3e-9, restore),
        "v(src_cap_b)": SUPPLY - logic(gate_on, gate_off),
        "v(snk_cap)": logic(sink_on, restore),
        "v(comp)": SUPPLY - logic(cap_falls + comp_delay, restore + comp_delay),
    }


def test_core_parameters_known_answer():
    currents = (14e-6, 0.0, 1e-6, 0.0)
    values = core_parameters(conversion(1e-9), conversion(4e-9), currents, TRIP, SUPPLY / 2)
    assert values["c_discharge"] == pytest.approx(235e-15, rel=2e-3)
    assert values["c_charge"] == pytest.approx(245e-15, rel=2e-3)
    assert values["comp_fall_delay"] == pytest.approx(3.4e-9, abs=20e-12)
    assert values["source_on_delay"] == pytest.approx(0.2e-9, abs=20e-12)
    assert values["sink_delay"] == pytest.approx(0.2e-9, abs=20e-12)
    assert values["v_rest"] == pytest.approx(0.5985)


def test_settling_of_the_sink_becomes_a_step_at_the_stop():
    # 2 ns at 1 uA into 235 fF is 8.5 mV, which CAP seems to gain at the stop
    currents = (14e-6, 0.0, 1e-6, 0.0)
    values = core_parameters(conversion(1e-9, settle=2e-9), conversion(4e-9, settle=2e-9), currents, TRIP,
                             SUPPLY / 2)
    assert values["sink_delay"] == pytest.approx(0.2e-9, abs=20e-12)
    assert values["stop_steps"] == pytest.approx([8.51e-3, 8.51e-3], abs=0.1e-3)
    assert values["stop_step"] == pytest.approx(8.51e-3, abs=0.1e-3)
    assert values["c_charge"] == pytest.approx(245e-15, rel=2e-3)


def test_a_charge_lost_at_the_stop_gives_a_negative_step():
    currents = (14e-6, 0.0, 1e-6, 0.0)
    values = core_parameters(conversion(1e-9, jump=-4e-3), conversion(4e-9, jump=-4e-3), currents, TRIP,
                             SUPPLY / 2)
    assert values["stop_step"] == pytest.approx(-4e-3, abs=0.1e-3)
    assert values["c_discharge"] == pytest.approx(235e-15, rel=2e-3)


def test_core_parameters_keep_a_halved_charge_capacitance():
    currents = (14e-6, 0.0, 1e-6, 0.0)
    values = core_parameters(conversion(0.5e-9, c_charge=117.5e-15), conversion(2e-9, c_charge=117.5e-15),
                             currents, TRIP, SUPPLY / 2)
    assert values["c_charge"] == pytest.approx(117.5e-15, rel=2e-3)


def test_core_parameters_refuse_swapped_conversions():
    currents = (14e-6, 0.0, 1e-6, 0.0)
    with pytest.raises(MeasurementError):
        core_parameters(conversion(4e-9), conversion(1e-9), currents, TRIP, SUPPLY / 2)


def test_core_parameters_need_a_falling_comparator():
    currents = (14e-6, 0.0, 1e-6, 0.0)
    long = conversion(4e-9)
    long["v(comp)"] = np.full(long["time"].shape, SUPPLY)
    with pytest.raises(MeasurementError):
        core_parameters(conversion(1e-9), long, currents, TRIP, SUPPLY / 2)


# Window

def window_times(**changes):
    values = {"search_low": 0.1e-9, "search_high": 0.9e-9, "arming_missed": 0.325e-9, "arming_delay": 0.3375e-9,
              "photon_edge": 4.0e-9, "charge_edge": 4.6e-9, "clock_edge": 6.05e-9, "discharge_edge": 6.59e-9,
              "charge_end": 6.64e-9, "stopped_edge": 6.55e-9}
    values.update(changes)
    return values


def test_window_known_answer():
    result = window_parameters(window_times())
    assert result["arming_delay"] == pytest.approx(0.3375e-9)
    assert result["photon_to_charge"] == pytest.approx(0.6e-9)
    assert result["clock_to_discharge"] == pytest.approx(0.54e-9)
    assert result["clock_to_stopped"] == pytest.approx(0.5e-9)


@pytest.mark.parametrize("changes", [
    {"arming_delay": 0.9e-9, "arming_missed": 0.8875e-9},   # never caught
    {"arming_missed": 0.35e-9},                              # missed later than caught
    {"discharge_edge": 6.0e-9},                              # discharge before its clock edge
])
def test_window_refuses_an_open_search_or_a_swapped_edge(changes):
    with pytest.raises(MeasurementError):
        window_parameters(window_times(**changes))


# Parameter file

def typical_values(**changes):
    values = {"i_source": 14e-6, "g_source": 0.0, "i_sink": 1e-6, "g_sink": 0.0, "c_charge": 240e-15,
              "c_discharge": 240e-15, "v_ref": 0.6, "v_rest": 0.6, "stop_step": 0.0, "preset": 0.012, "offset": 0.0,
              "comp_fall_delay": 3e-9, "comp_rise_delay": 3e-9, "source_on_delay": 0.0,
              "source_off_delay": 0.0, "sink_delay": 0.0, "arming_delay": 0.3e-9, "photon_to_charge": 0.5e-9,
              "clock_to_discharge": 0.5e-9, "clock_to_stopped": 0.5e-9, "jitter_rms": 0.0}
    values.update(changes)
    return values


def test_parameter_file_lists_every_name_once():
    text = format_parameters(typical_values(), "test")
    names = [line.split()[0] for line in text.splitlines()[1:]]
    assert names == list(NAMES)


@pytest.mark.parametrize("values", [
    {name: value for name, value in typical_values().items() if name != "offset"},
    typical_values(spare=1.0),
    typical_values(i_sink=float("nan")),
])
def test_parameter_file_refuses_missing_extra_or_nan(values):
    with pytest.raises(MeasurementError):
        format_parameters(values, "test")


# The model in Icarus

def run_stretch(tmp_path, text, intervals_text="".join(f"{0.3 + 0.2 * index:.6f}\n" for index in range(21))):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on the PATH"
    parameters = tmp_path / "model.params"
    parameters.write_text(text)
    intervals = tmp_path / "intervals.txt"
    if intervals_text is not None:
        intervals.write_text(intervals_text)
    image = tmp_path / "model_stretch.vvp"
    subprocess.run([iverilog, "-g2012", "-Wall", "-s", "model_stretch", "-o", str(image)]
                   + [str(path) for path in MODEL] + [str(ROOT / "benches/model_stretch.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run([vvp, "-n", str(image), f"+ds_params={parameters}", f"+intervals={intervals}"],
                          capture_output=True, text=True, timeout=60)


def stretched(run):
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("stretch ")]
    assert len(rows) == 21, run.stdout + run.stderr
    return np.array([[float(row[1]), float(row[2])] for row in rows]).T


def test_ideal_model_stretches_by_the_current_ratio(tmp_path):
    interval, stretch = stretched(run_stretch(tmp_path, format_parameters(typical_values(), "test")))
    slope, intercept = np.polyfit(interval, stretch, 1)
    assert slope == pytest.approx(14.0, rel=1e-6)

    # 12 mV of preset at 1 uA into 240 fF, then 3 ns of comparator delay
    assert intercept == pytest.approx(12e-3 * 240e-15 / 1e-6 * 1e9 + 3.0, abs=2e-5)


def test_charge_capacitance_sets_the_gain(tmp_path):
    values = typical_values(c_charge=480e-15)
    interval, stretch = stretched(run_stretch(tmp_path, format_parameters(values, "test")))
    assert np.polyfit(interval, stretch, 1)[0] == pytest.approx(7.0, rel=1e-6)


def test_output_conductance_follows_the_closed_form(tmp_path):
    values = typical_values(g_source=1e-6, g_sink=20e-9, comp_fall_delay=0.0, preset=0.0, v_rest=0.6)
    interval, stretch = stretched(run_stretch(tmp_path, format_parameters(values, "test")))

    # Charge for T from VREF, then discharge back to VREF
    c, i_source, g_source, i_sink, g_sink = 240e-15, 14e-6, 1e-6, 1e-6, 20e-9
    for t_ns, s_ns in zip(interval, stretch):
        rise = i_source / g_source * (1 - np.exp(-g_source * t_ns * 1e-9 / c))
        settled = -i_sink / g_sink
        expected = -c / g_sink * np.log((0 - settled) / (rise - settled))
        assert s_ns * 1e-9 == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("offset 0\n", ""),
    lambda text: text + "spare 1\n",
    lambda text: text.replace("i_sink 1e-06", "i_sink one"),
    lambda text: text + "g_sink 0\n",
    lambda text: text.replace("i_sink 1e-06", "i_sink -1e-06"),
])
def test_model_refuses_a_bad_parameter_file(tmp_path, edit):
    text = format_parameters(typical_values(), "test")
    run = run_stretch(tmp_path, edit(text))
    assert "FATAL" in run.stdout + run.stderr or run.returncode != 0
    assert not [line for line in run.stdout.splitlines() if line.startswith("stretch ")]


def test_model_converts_the_intervals_of_its_file(tmp_path):
    text = format_parameters(typical_values(), "test")
    run = run_stretch(tmp_path, text, "0.412345\n4.287654\n")
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("stretch ")]
    assert [float(row[1]) for row in rows] == [0.412345, 4.287654]


@pytest.mark.parametrize("intervals_text", [None, "", "0.5\nhalf\n"])
def test_model_refuses_a_missing_or_empty_interval_file(tmp_path, intervals_text):
    run = run_stretch(tmp_path, format_parameters(typical_values(), "test"), intervals_text)
    if intervals_text is None or not intervals_text:
        assert "FATAL" in run.stdout + run.stderr
    else:
        # The model stops at the garbled line, so the bench finds fewer intervals than it wrote
        assert len([line for line in run.stdout.splitlines() if line.startswith("stretch ")]) == 1


def test_step_at_the_stop_moves_only_the_intercept(tmp_path):
    base = stretched(run_stretch(tmp_path, format_parameters(typical_values(), "test")))
    stepped = stretched(run_stretch(tmp_path, format_parameters(typical_values(stop_step=-6e-3), "test")))
    assert np.polyfit(*stepped, 1)[0] == pytest.approx(14.0, rel=1e-6)

    # 6 mV less at 1 uA into 240 fF is 1.44 ns less stretched time
    assert np.mean(base[1] - stepped[1]) == pytest.approx(1.44, abs=1e-4)
