# Bench post-processing

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dsmeas import MeasurementError
from dsmeas.armed import NAMES as ARMED_NAMES, armed_figures
from dsmeas.arming import arming_boundary
from dsmeas.boundary import measure as boundary_measure
from dsmeas.codes import code_error, monotonic
from dsmeas.core import measure as core_measure
from dsmeas.headroom import read_margins
from dsmeas.frames import assign, gate_intervals, read_codes
from dsmeas.history import history_spread, stretched_times
from dsmeas.jitter import BOLTZMANN, combine_rms, integrated_rms, window_charge_rms
from dsmeas.oplog import check_log_file
from dsmeas.powerup import BIAS_LINES, RAMPS_S, final_high, latest_settle, named_columns
from dsmeas.resolution import measure as resolution_measure
from dsmeas.stretch import measure as stretch_measure
from dsmeas.schedule import CLOCK_PERIOD_S, POWER_PITCH, convert_frames, history_frames, power_frames
from dsmeas.timeout import arming_search, timeout_margin
from dsmeas.wave import read_table

FULL_SCALE_S = 4.3e-9
VREF_V = 0.6


def environment_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{name} is not set to a number") from error


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def read_named(path, names):
    values = {}
    lines = read_text(path).split("\n")
    for line in filter(None, (line.strip() for line in lines)):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in names:
            raise MeasurementError(f"{path.name}: unexpected line '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasurementError(f"{path.name}: {error}") from error
    missing = sorted(set(names) - set(values))
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    return values


def jitter(folder):
    check_log_file(folder / "run.log", analyses=4, marker="No. of Data Rows")
    print(f"rms_ps = {jitter_estimate(folder) * 1e12:.3f}")


def jitter_estimate(folder):
    """Return the input-referred jitter in seconds rms from the noise tables in the folder."""
    kelvin = environment_float("SIGNOFF_TEMP") + 273.15
    values = read_named(folder / "currents.dat", ("source", "sink", "threshold"))
    source_a, sink_a = values["source"], values["sink"]
    if not (source_a > 0 and sink_a > 0):
        raise MeasurementError("source or sink current is zero")
    ratio = source_a / sink_a

    # CAP capacitance from the reset noise, which is kT/C
    reset = read_table(folder / "reset_noise.dat")
    reset_v = integrated_rms(reset["frequency"], reset["onoise_spectrum"])
    cap_f = BOLTZMANN * kelvin / reset_v ** 2

    source = read_table(folder / "source_noise.dat")
    sink = read_table(folder / "sink_noise.dat")
    comparator = read_table(folder / "comparator_noise.dat")
    gain = comparator["onoise_spectrum"][0] / comparator["inoise_spectrum"][0]
    comparator_v = integrated_rms(comparator["frequency"], comparator["onoise_spectrum"]) / gain

    # Input-referred parts in seconds
    parts = {
        "ktc": reset_v * cap_f / source_a,
        "source": window_charge_rms(source["frequency"], source["onoise_spectrum"], FULL_SCALE_S) / source_a,
        "sink": window_charge_rms(sink["frequency"], sink["onoise_spectrum"], ratio * FULL_SCALE_S)
        / sink_a / ratio,
        "comparator": comparator_v * cap_f / source_a,
    }
    print("jitter: an estimate from .noise analyses, since ngspice has no periodic noise analysis")
    print(f"  source {source_a * 1e6:.3f} uA, sink {sink_a * 1e6:.4f} uA, CAP {cap_f * 1e15:.1f} fF from kT/C")
    print(f"  comparator threshold {values['threshold'] * 1e3:.2f} mV below VREF, gain {gain:.0f}")
    for name, value in parts.items():
        print(f"{name}_ps = {value * 1e12:.3f}")
    return combine_rms(parts.values())


def read_frames(folder, frames, level):
    results = assign(frames, read_codes(read_table(folder / "codes.dat"), level))
    gates = gate_intervals(read_table(folder / "gates.dat"), "v(xdut.src_cap_b)", level, frames)
    print("frame, applied interval, interval at the source switch gate, code")
    for frame, gate, (code, overflow) in zip(frames, gates, results):
        flag = " overflow" if overflow else ""
        print(f"  {frame.kind:9s} {frame.interval_s * 1e9:6.3f} ns  gate {gate * 1e9:6.3f} ns  code {code:2d}{flag}")
    # A probe inside the arming delay stops one clock later, which is not an offset
    late = np.array(gates) - [frame.interval_s for frame in frames]
    late -= CLOCK_PERIOD_S * np.round(late / CLOCK_PERIOD_S)
    print(f"gate_offset_ps = {np.mean(late) * 1e12:.2f}")
    print(f"overflow_frames = {sum(overflow for _, overflow in results)}")
    return [code for code, _ in results]


def convert(folder):
    check_log_file(folder / "run.log")
    frames = convert_frames()
    codes = read_frames(folder, frames, environment_float("SIGNOFF_VDDD") / 2)
    intervals = [frame.interval_s for frame in frames]
    error, offset = code_error(intervals, codes)
    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"monotonic = {int(monotonic(intervals, codes))}")
    print(f"code_error_lsb = {error:.3f}")


def history(folder):
    check_log_file(folder / "run.log")
    level = environment_float("SIGNOFF_VDDD") / 2
    frames = history_frames()
    codes = read_frames(folder, frames, level)
    kinds = [frame.kind for frame in frames]

    # Arming delay from the probes
    probes = [(frame.interval_s, code) for frame, code in zip(frames, codes) if frame.kind == "probe"]
    delay = arming_boundary([interval for interval, _ in probes], [code for _, code in probes])
    print(f"arming_delay_ns = {delay * 1e9:.3f}")

    # Same interval after a dark wait past the armed timeout
    change = abs(codes[kinds.index("long_wait")] - codes[kinds.index("twin")])
    print(f"long_wait_code_change = {change}")

    # Stretched time after the start and after the timeout, against a later frame
    table = read_table(folder / "gates.dat")
    if "v(xdut.cap)" not in table:
        raise MeasurementError("gates.dat lacks v(xdut.cap)")
    chosen = [frames[kinds.index(kind)] for kind in ("first", "long_wait", "twin")]
    first, after_timeout, later = stretched_times(table, "v(xdut.src_cap_b)", "v(comp)", level, chosen)
    print("stretched time of the same interval, and CAP just before its photon")
    for name, frame, value in zip(("first", "after timeout", "later"), chosen, (first, after_timeout, later)):
        rest_v = np.interp(frame.photon_s - 1e-9, table["time"], table["v(xdut.cap)"])
        print(f"  {name:13s} {value * 1e9:8.4f} ns  rest {rest_v * 1e3:8.3f} mV")
    print(f"rest_history_ps = {history_spread(later, [first, after_timeout]) * 1e12:.1f}")


def power(folder):
    check_log_file(folder / "run.log")
    vdd = environment_float("SIGNOFF_VDD")
    level = environment_float("SIGNOFF_VDDD") / 2
    frames = power_frames()
    results = assign(frames, read_codes(read_table(folder / "codes.dat"), level))
    supply = read_table(folder / "supply.dat")
    time = supply["time"]

    # Average over four frame periods from just before the first photon
    start = frames[0].photon_s - 10e-9
    stop = start + 4 * POWER_PITCH * CLOCK_PERIOD_S
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the run does not cover four frames")
    inside = (time >= start) & (time <= stop)
    analog_w = (vdd * -supply["i(vdda)"] + VREF_V * -supply["i(vref_source)"])[inside]
    average_w = np.trapezoid(analog_w, time[inside]) / (time[inside][-1] - time[inside][0])
    print(f"power: codes {[code for code, _ in results]}")
    if any(overflow for _, overflow in results):
        raise MeasurementError("a full-scale frame overflowed")
    print(f"analog_uw = {average_w * 1e6:.2f}")


def headroom(folder):
    check_log_file(folder / "run.log", marker="No. of Data Rows")
    margins = read_margins(read_text(folder / "headroom.dat"))
    print("headroom: Vsd - Vdsat of the source stack with CAP at its top level (schematic)")
    for name, value in margins.items():
        print(f"{name}_mv = {value:.1f}")
    print(f"margin_mv = {min(margins.values()):.1f}")


def timeout(folder):
    check_log_file(folder / "run.log")
    names = ("search_low", "search_high", "arming_missed", "arming_delay", "clock_edge", "window_stop",
             "stop_command", "trip", "cap_peak")
    values = read_named(folder / "timeout.dat", names)
    arming_delay = arming_search(values["search_low"], values["search_high"], values["arming_missed"],
                                 values["arming_delay"])
    margin, stretched, clock_to_stop = timeout_margin(
        values["clock_edge"], values["window_stop"], values["stop_command"], values["trip"])
    print("timeout: 4 ns plus the arming delay against the last clock that can end the count")
    print(f"arming_delay_ns = {arming_delay * 1e9:.3f}")
    print(f"clock_to_stop_ns = {clock_to_stop * 1e9:.3f}")
    print(f"stretched_ns = {stretched * 1e9:.3f}")
    print(f"cap_peak_v = {values['cap_peak']:.4f}")
    print(f"margin_ns = {margin * 1e9:.3f}")


def armed(folder):
    check_log_file(folder / "run.log")
    values = read_named(folder / "armed.dat", ARMED_NAMES)
    figures = armed_figures(values, environment_float("SIGNOFF_VDDD"))
    print("armed: CAP at rest after the reset against the static trip of the comparator")
    print(f"comp_armed_v = {values['comp_armed']:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def powerup(folder):
    check_log_file(folder / "run.log")
    level = environment_float("SIGNOFF_VDDD") / 2
    table = read_table(folder / "bias.dat")
    time = named_columns(table, ["time"])["time"]
    latest_s = []
    lowest_v = []
    high = []
    print("power-up: latest bias line to settle within 1 mV, counted from the end of each supply ramp")
    for copy, ramp_s in RAMPS_S.items():
        lines = named_columns(table, [f"v(x{copy}.{line})" for line in BIAS_LINES])
        settle_s, name = latest_settle(time, lines, ramp_s)
        comp = named_columns(table, [f"v({copy}_comp)"])[f"v({copy}_comp)"]
        high.append(final_high(comp, level))
        latest_s.append(settle_s)
        lowest_v.append(min(np.min(value) for value in lines.values()))
        print(f"  ramp {ramp_s * 1e6:8.3f} us  {name:24s} {settle_s * 1e6:7.3f} us  "
              f"lowest {lowest_v[-1] * 1e3:7.2f} mV  comp {'high' if high[-1] else 'low'}")
    # Round first, so a line that only touches ground prints as 0 rather than -0
    print(f"lowest_bias_v = {round(min(lowest_v), 4) + 0.0:.4f}")
    print(f"comp_high = {int(all(high))}")
    print(f"settle_us = {max(latest_s) * 1e6:.3f}")


BENCHES = {"stretch": stretch_measure, "jitter": jitter, "convert": convert, "power": power,
           "headroom": headroom, "timeout": timeout, "armed": armed,
           "history": history, "powerup": powerup, "core": core_measure,
           "boundary": boundary_measure, "resolution": resolution_measure}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Post-process one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](run_folder())
    except MeasurementError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
