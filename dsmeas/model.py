# Model parameters from block simulations

import numpy as np

from dsmeas import MeasurementError
from dsmeas.wave import crossings

VREF_V = 0.6
PRESET_V = 0.012

# CAP range of a conversion, over which the currents are fitted
FIT_LOW_V = 0.56
FIT_HIGH_V = 0.92

# Parameters in the order of the model's file
NAMES = ("i_source", "g_source", "i_sink", "g_sink", "c_charge", "c_discharge", "v_ref", "v_rest",
         "stop_step", "preset", "offset", "comp_fall_delay", "comp_rise_delay", "source_on_delay",
         "source_off_delay", "sink_delay", "arming_delay", "photon_to_charge",
         "clock_to_discharge", "clock_to_stopped", "jitter_rms")


def fit_current(level_v, current_a, v0=VREF_V, low=FIT_LOW_V, high=FIT_HIGH_V):
    """Return the current at v0 and its slope dI/dV from a straight line over low to high."""
    v = np.asarray(level_v, dtype=float)
    i = np.asarray(current_a, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise MeasurementError("levels and currents differ in shape")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasurementError("a current sweep holds a value that is not a number")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"the sweep has fewer than 3 points from {low} to {high} V")
    if v[inside].min() > low + 0.02 or v[inside].max() < high - 0.02:
        raise MeasurementError(f"the sweep does not span {low} to {high} V")
    slope, intercept = np.polyfit(v[inside], i[inside], 1)
    return float(slope * v0 + intercept), float(slope)


def source_and_sink(source_table, sink_table):
    """Return (i_source, g_source, i_sink, g_sink) from the two DC sweeps of CAP.

    The source's current into CAP falls as CAP rises (g_source > 0 in the model's sign), and the
    sink's current out of CAP grows with it.
    """
    i_source, slope_source = fit_current(source_table["v-sweep"], source_table["i(vcap)"])
    sunk, slope_sink = fit_current(sink_table["v-sweep"], -sink_table["i(vcap)"])
    if not i_source > 0:
        raise MeasurementError(f"the source gives {i_source * 1e6:.3f} uA into CAP")
    if not sunk > 0:
        raise MeasurementError(f"the sink takes {sunk * 1e6:.3f} uA from CAP")
    return i_source, -slope_source, sunk, slope_sink


def static_trip(input_v, output_v, level):
    """Return the input level at which the output first falls through level as the input falls."""
    v = np.asarray(input_v, dtype=float)
    out = np.asarray(output_v, dtype=float)
    if v.ndim != 1 or v.shape != out.shape or v.size < 2:
        raise MeasurementError("the trip sweep is empty or ragged")
    if np.any(np.diff(v) >= 0):
        raise MeasurementError("the trip sweep must run downwards")
    if out[0] < level:
        raise MeasurementError("the comparator is low at the top of the trip sweep")
    # crossings() wants a rising axis, and the sweep index serves as one
    index = crossings(np.arange(v.size), out, level, "fall")
    if index.size == 0:
        raise MeasurementError("the comparator never falls over the trip sweep")
    return float(np.interp(index[0], np.arange(v.size), v))


def first_crossing(time, value, level, edge, after=None, what="signal"):
    found = crossings(time, value, level, edge)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        where = "" if after is None else f" after {after * 1e9:.3f} ns"
        raise MeasurementError(f"{what} never {edge}s through {level:.3f} V{where}")
    return float(found[0])


def capacitance(time, level_v, current_a, start, stop):
    """Return the charge moved over a window divided by the change of level.

    current_a is a function of the level, so the fitted output conductance enters the
    integral as it enters the model.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(level_v, dtype=float)
    if not stop - start > 0.5e-9:
        raise MeasurementError("the capacitance window is shorter than 0.5 ns")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("the capacitance window holds fewer than 10 points")
    change = v[inside][-1] - v[inside][0]
    if abs(change) < 1e-3:
        raise MeasurementError("CAP moves less than 1 mV over the capacitance window")
    value = window_charge(t, v, current_a, start, stop) / change
    if not value > 0:
        raise MeasurementError("the current and the level move in opposite directions")
    return float(value)


def conversion_events(table, trip_v, half_supply):
    """Return the times of the commands, the switch gates and the comparator in one conversion."""
    t = table["time"]
    cap = table["v(cap)"]
    events = {}
    events["charge_on"] = first_crossing(t, table["v(charge)"], half_supply, "rise", what="charge command")
    events["charge_off"] = first_crossing(t, table["v(charge)"], half_supply, "fall", events["charge_on"],
                                          "charge command")
    events["discharge_on"] = first_crossing(t, table["v(discharge)"], half_supply, "rise",
                                            what="discharge command")
    events["gate_on"] = first_crossing(t, table["v(src_cap_b)"], half_supply, "fall", events["charge_on"],
                                       "source gate")
    events["gate_off"] = first_crossing(t, table["v(src_cap_b)"], half_supply, "rise", events["gate_on"],
                                        "source gate")
    events["sink_on"] = first_crossing(t, table["v(snk_cap)"], half_supply, "rise", events["discharge_on"],
                                       "sink gate")
    events["cap_falls"] = first_crossing(t, cap, trip_v, "fall", events["gate_off"], "CAP")
    events["comp_falls"] = first_crossing(t, table["v(comp)"], half_supply, "fall", events["gate_off"], "comp")
    events["restore"] = first_crossing(t, table["v(reset_cap)"], half_supply, "rise", events["comp_falls"],
                                       "reset command")
    events["cap_rises"] = first_crossing(t, cap, trip_v, "rise", events["restore"], "CAP")
    events["comp_rises"] = first_crossing(t, table["v(comp)"], half_supply, "rise", events["restore"], "comp")
    return events


def window_charge(time, level_v, current_a, start, stop):
    """Return the charge that a level-dependent current moves between two times."""
    t = np.asarray(time, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("a charge window holds fewer than 10 points")
    return float(np.trapezoid(current_a(np.asarray(level_v, dtype=float)[inside]), t[inside]))


def charged_level(rest, window, c_charge, i_source, g_source):
    """Return CAP after charging from rest for a window, as the model charges it."""
    if g_source == 0:
        return rest + i_source * window / c_charge
    settled = VREF_V + i_source / g_source
    return settled + (rest - settled) * np.exp(-g_source * window / c_charge)


def discharge_time(peak, trip_v, c_discharge, i_sink, g_sink):
    """Return the time the model's sink takes to bring CAP from peak down to the trip."""
    if not peak > trip_v:
        raise MeasurementError("CAP does not rise above the trip")
    if g_sink == 0:
        return (peak - trip_v) * c_discharge / i_sink
    settled = VREF_V - i_sink / g_sink
    ratio = (trip_v - settled) / (peak - settled)
    if not 0 < ratio < 1:
        raise MeasurementError("the sink's settled level lies above the trip")
    return float(-c_discharge / g_sink * np.log(ratio))


def discharge_start(duration, trip_v, c_discharge, i_sink, g_sink):
    """Return the level from which the model's sink reaches the trip after a duration."""
    if not duration > 0:
        raise MeasurementError("CAP reaches the trip before the sink closes")
    if g_sink == 0:
        return trip_v + duration * i_sink / c_discharge
    settled = VREF_V - i_sink / g_sink
    return float(settled + (trip_v - settled) * np.exp(g_sink * duration / c_discharge))


def core_parameters(short, long, currents, trip_v, half_supply):
    """Return the capacitances, rest level, switch delays and comparator delays from two conversions.

    The discharge capacitance C comes from the sink's charge over the steady part of the long
    conversion's ramp. The charge capacitance C + Cx comes from the ratio of the extra charge that
    the source gives the long conversion to the extra charge that the sink takes back before the
    trip, so that charge which only passes through CAP's neighbours and returns (the comparator's
    well follower lags the fast charging ramp) counts as an offset, as it does in the converter.
    """
    i_source, g_source, i_sink, g_sink = currents

    def source_current(v):
        return i_source - g_source * (v - VREF_V)

    def sink_current(v):
        return i_sink + g_sink * (v - VREF_V)

    conversions = [conversion_events(table, trip_v, half_supply) for table in (short, long)]
    moved = []
    for table, times in zip((short, long), conversions):
        given = window_charge(table["time"], table["v(cap)"], source_current, times["gate_on"], times["gate_off"])
        taken = window_charge(table["time"], table["v(cap)"], sink_current, times["sink_on"], times["cap_falls"])
        moved.append((given, taken))
    (given_short, taken_short), (given_long, taken_long) = moved
    events = conversions[1]
    if not given_long - given_short > 0 or not taken_long - taken_short > 0:
        raise MeasurementError("the long conversion moves no more charge than the short one")
    ratio = (taken_long - taken_short) / (given_long - given_short)

    t = long["time"]
    cap = long["v(cap)"]
    c_discharge = capacitance(t, cap, lambda v: -sink_current(v), events["sink_on"] + 3e-9,
                              events["cap_falls"] - 1e-9)
    c_charge = c_discharge / ratio
    rest = float(np.interp(events["charge_on"] - 0.2e-9, t, cap))

    # The switches, the sink settling from its dump state and the well follower that hands back
    # its charge all move CAP at the stop, so it reaches the trip earlier or later than a clean
    # discharge from the charged level would. Take the level that gives the measured discharge
    # time, less the charged level, as the model's step at the stop (mean of both conversions).
    steps = []
    for times in conversions:
        peak = charged_level(rest, times["gate_off"] - times["gate_on"], c_charge, i_source, g_source)
        start = discharge_start(times["cap_falls"] - times["sink_on"], trip_v, c_discharge, i_sink, g_sink)
        steps.append(start - peak)
    values = {
        "c_discharge": c_discharge,
        "c_charge": c_charge,
        "v_rest": rest,
        "comp_fall_delay": events["comp_falls"] - events["cap_falls"],
        "comp_rise_delay": events["comp_rises"] - events["cap_rises"],
        "source_on_delay": events["gate_on"] - events["charge_on"],
        "source_off_delay": events["gate_off"] - events["charge_off"],
        "sink_delay": events["sink_on"] - events["discharge_on"],
        "stop_step": float(np.mean(steps)),
        "stop_steps": steps,
    }
    for name in ("comp_fall_delay", "comp_rise_delay", "source_on_delay", "source_off_delay", "sink_delay"):
        if not 0 <= values[name] < 20e-9:
            raise MeasurementError(f"{name} of {values[name] * 1e9:.3f} ns is not a delay")
    return values


def window_parameters(values):
    """Return the arming delay and the window's delays from the window bench's named times."""
    if not values["search_low"] < values["arming_missed"] < values["arming_delay"] < values["search_high"]:
        raise MeasurementError("the arming delay search did not close inside its bounds")
    result = {
        "arming_delay": values["arming_delay"],
        "photon_to_charge": values["charge_edge"] - values["photon_edge"],
        "clock_to_discharge": values["discharge_edge"] - values["clock_edge"],
        "clock_to_stopped": values["stopped_edge"] - values["clock_edge"],
    }
    for name, value in result.items():
        if not 0 < value < 2e-9:
            raise MeasurementError(f"{name} of {value * 1e9:.3f} ns is not a window delay")
    return result


def format_parameters(values, comment):
    """Return the model's parameter file."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    extra = sorted(set(values) - set(NAMES))
    if extra:
        raise MeasurementError(f"unknown parameters {', '.join(extra)}")
    lines = [f"# {comment}"]
    for name in NAMES:
        value = values[name]
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"
