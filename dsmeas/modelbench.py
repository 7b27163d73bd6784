# Model and code-density benches

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from dsmeas import MeasurementError
from dsmeas.codes import code_error, monotonic
from dsmeas.fit import stretch_fit
from dsmeas.frames import assign
from dsmeas.model import (PRESET_V, VREF_V, core_parameters, format_parameters, source_and_sink, static_trip,
                          window_parameters)
from dsmeas.oplog import check_log
from dsmeas.post import environment_float, jitter_estimate, read_named
from dsmeas.schedule import CLOCK_PERIOD_S, FRAME_PITCH, Frame, convert_frames, edge_time
from dsmeas.spicerun import ROOT, run_deck, signoff_paths
from dsmeas.stretch import read_sweep
from dsmeas.timeout import LAST_SAMPLE_CLOCK
from dsmeas.wave import read_table

MODEL_SOURCES = ("model/ds_model_parameters.sv", "model/ds_model_core.sv", "model/ds_model.sv")

# Code density: photons over four clock periods ahead of an edge, one frame every 32 clocks
DENSITY_COUNT = 100_000
DENSITY_SEED = 7
DENSITY_PITCH = 32
DENSITY_SPREAD_S = 16e-9


def comparator_trip(folder, header, netlist, half_supply):
    """Sweep the comparator's input down through its trip and return the static trip level."""
    check_log(run_deck("model_trip", folder, header, netlist), analyses=1, marker="No. of Data Rows")
    trip = read_table(folder / "model_trip.dat")
    return static_trip(trip["v-sweep"], trip["v(comp)"], half_supply)


def dc_parameters(folder, header, netlist, half_supply):
    """Sweep the source, the sink and the comparator, and return their fits and the static trip."""
    check_log(run_deck("model_dc", folder, header, netlist), analyses=2, marker="No. of Data Rows")
    currents = source_and_sink(read_table(folder / "model_source.dat"), read_table(folder / "model_sink.dat"))
    return currents, comparator_trip(folder, header, netlist, half_supply)


def block_parameters(folder, header, netlist, half_supply):
    """Simulate the blocks and return the model's parameters, without jitter."""
    currents, trip_v = dc_parameters(folder, header, netlist, half_supply)

    check_log(run_deck("model_core", folder, header, netlist), analyses=2)
    core = core_parameters(read_table(folder / "model_core_short.dat"), read_table(folder / "model_core_long.dat"),
                           currents, trip_v, half_supply)

    check_log(run_deck("model_window", folder, header, netlist), analyses=7)
    window = window_parameters(read_named(folder / "model_window.dat",
                                          ("search_low", "search_high", "arming_missed", "arming_delay",
                                           "photon_edge", "charge_edge", "clock_edge", "discharge_edge",
                                           "charge_end", "stopped_edge")))

    values = dict(zip(("i_source", "g_source", "i_sink", "g_sink"), currents))
    values.update(core)
    values.update(window)
    values["v_ref"] = VREF_V
    values["preset"] = PRESET_V
    values["offset"] = trip_v - (VREF_V - PRESET_V)
    values["jitter_rms"] = 0.0
    return values


def report_parameters(values):
    print("model parameters from the block simulations")
    print(f"  source {values['i_source'] * 1e6:.4f} uA, {values['g_source'] * 1e9:.3f} nS; "
          f"sink {values['i_sink'] * 1e6:.5f} uA, {values['g_sink'] * 1e9:.4f} nS; "
          f"ratio {values['i_source'] / values['i_sink']:.4f}")
    print(f"  C {values['c_discharge'] * 1e15:.2f} fF, C + Cx {values['c_charge'] * 1e15:.2f} fF, "
          f"rest {values['v_rest'] * 1e3:.2f} mV")
    short, long = values["stop_steps"]
    print(f"  step at the stop {values['stop_step'] * 1e3:.2f} mV ({short * 1e3:.2f} mV after the short "
          f"conversion, {long * 1e3:.2f} mV after the long one)")
    print(f"  comparator offset {values['offset'] * 1e3:.2f} mV from the {values['preset'] * 1e3:.0f} mV preset, "
          f"delay {values['comp_fall_delay'] * 1e9:.3f} ns falling, {values['comp_rise_delay'] * 1e9:.3f} ns rising")
    print(f"  arming delay {values['arming_delay'] * 1e9:.4f} ns, clock to discharge "
          f"{values['clock_to_discharge'] * 1e9:.3f} ns, photon to charge {values['photon_to_charge'] * 1e9:.3f} ns")
    print(f"comparator_offset_mv = {values['offset'] * 1e3:.3f}")


def write_parameters(folder, values, bench):
    """Report the parameters and write the model's file for them, returning its path."""
    report_parameters(values)
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    kept = {name: value for name, value in values.items() if name != "stop_steps"}
    path = folder / "ds_model.params"
    path.write_text(format_parameters(kept, f"written by the {bench} bench at {corner}"))
    return path


def icarus(folder, testbench, image, plusargs, timeout_s=1200):
    """Compile a testbench with the model and the sequencer, run it and return its output lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on the PATH")
    sources = [str(ROOT / path) for path in MODEL_SOURCES]
    sources += [str(ROOT / "rtl/ds_control.sv"), str(ROOT / "benches" / testbench)]
    top = Path(testbench).stem
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + sources,
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on {testbench}: {compiled.stderr.strip()}")
    print(f"icarus: running {top}", flush=True)
    try:
        run = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder, capture_output=True, text=True,
                             timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{top} ran longer than {timeout_s} s") from error
    output = run.stdout + run.stderr
    (Path(folder) / f"{top}.log").write_text(output)
    if run.returncode != 0 or "FATAL" in output:
        raise MeasurementError(f"{top} failed: {output.strip()[-400:]}")
    return run.stdout.splitlines()


def stretch_lines(lines, count):
    """Return the intervals and stretched times in seconds from 'stretch T S' lines in ns."""
    rows = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "stretch":
            continue
        if len(fields) != 3:
            raise MeasurementError(f"garbled stretch line '{line}'")
        try:
            rows.append((float(fields[1]) * 1e-9, float(fields[2]) * 1e-9))
        except ValueError as error:
            raise MeasurementError(f"garbled stretch line '{line}'") from error
    if len(rows) != count:
        raise MeasurementError(f"the model gave {len(rows)} stretched times, expected {count}")
    return np.array(rows).T


def frame_events(lines):
    """Return the code events (time s, code, overflow) and the comparator falls (s) of a frame run."""
    codes, trips = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] not in ("code", "trip"):
            continue
        try:
            if fields[0] == "code" and len(fields) == 4:
                codes.append((float(fields[1]) * 1e-9, int(fields[2]), bool(int(fields[3]))))
            elif fields[0] == "trip" and len(fields) == 2:
                trips.append(float(fields[1]) * 1e-9)
            else:
                raise ValueError(line)
        except ValueError as error:
            raise MeasurementError(f"garbled frame line '{line}'") from error
    return codes, trips


def write_photons(path, frames):
    path.write_text("".join(f"{frame.photon_s * 1e9:.6f}\n" for frame in frames))


def assign_codes(frames, events):
    """Match each frame with the one code that follows its photon within 30 clocks."""
    return assign(frames, events, window_s=30 * CLOCK_PERIOD_S)


def model(folder, header, netlist, half_supply):
    values = block_parameters(folder, header, netlist, half_supply)
    parameters = write_parameters(folder, values, "model")
    plusargs = [f"+ds_params={parameters}"]

    # Transistors through the photon and clock ports, then the model over the same intervals
    text = run_deck("stretch", folder, header, netlist)
    sweep = read_sweep(folder / "stretch.dat")
    check_log(text, analyses=sweep.analyses())
    k_transistors, inl_transistors = stretch_fit(sweep.applied, sweep.stretched)
    intervals_path = folder / "model_intervals.txt"
    intervals_path.write_text("".join(f"{interval * 1e9:.6f}\n" for interval in sweep.applied))
    intervals, stretched = stretch_lines(icarus(folder, "model_stretch.sv", "model_stretch.vvp",
                                                plusargs + [f"+intervals={intervals_path}"]), sweep.applied.size)
    if not np.allclose(intervals, sweep.applied, rtol=0, atol=1e-14):
        raise MeasurementError("the model ran other intervals than the transistors")
    k_model, inl_model = stretch_fit(intervals, stretched)

    # Model and sequencer over the 16 intervals of the convert bench, then the top of the range
    frames = convert_frames()
    top = values["arming_delay"] + 4e-9 - 1e-12
    last = frames[-1].edge + FRAME_PITCH
    frames.append(Frame("top", top, last))
    write_photons(folder / "model_photons.txt", frames)
    codes, trips = frame_events(icarus(folder, "model_frames.sv", "model_frames.vvp",
                                       plusargs + [f"+photons={folder / 'model_photons.txt'}"]))
    results = assign_codes(frames, codes)
    main = frames[:-1]
    main_codes = [code for code, _ in results[:-1]]
    if any(overflow for _, overflow in results[:-1]):
        raise MeasurementError("the model overflowed inside the converted range")
    error, offset = code_error([frame.interval_s for frame in main], main_codes)
    stop_edge = edge_time(last)
    after = [trip for trip in trips if trip > stop_edge]
    if not after:
        raise MeasurementError("the model's comparator never fell at the top of the range")
    margin = LAST_SAMPLE_CLOCK * CLOCK_PERIOD_S - (after[0] - stop_edge)

    print(f"model codes: {' '.join(str(code) for code in main_codes)}")
    print(f"model_code_error_lsb = {error:.3f}")
    print(f"model_monotonic = {int(monotonic([frame.interval_s for frame in main], main_codes))}")
    print(f"code_offset_lsb = {offset:.3f}")
    print(f"timeout_margin_ns = {margin * 1e9:.3f}")
    print(f"model_inl_pct = {inl_model:.4f}")
    print(f"transistor_inl_pct = {inl_transistors:.4f}")
    print(f"model_k = {k_model:.5f}")
    print(f"transistor_k = {k_transistors:.5f}")
    print(f"k_error_pct = {100 * abs(k_model / k_transistors - 1):.4f}")


def density_frames(count, seed=DENSITY_SEED, pitch=DENSITY_PITCH, spread_s=DENSITY_SPREAD_S):
    """Return frames whose photons fall uniformly over several clock periods ahead of a frame edge."""
    generator = np.random.default_rng(seed)
    leads = generator.uniform(0.0, spread_s, count)
    return [Frame("density", float(lead), 8 + pitch * index) for index, lead in enumerate(leads)]


def code_density(codes):
    """Return the histogram {code: count} and the largest DNL in LSB over the inner codes.

    The lowest and the highest code seen are partial, because the converted range need not
    start or end on a code boundary, so they are left out of the average and of the DNL.
    """
    histogram = {}
    for code in codes:
        histogram[code] = histogram.get(code, 0) + 1
    present = sorted(histogram)
    if len(present) < 4:
        raise MeasurementError(f"only {len(present)} codes were seen, too few for a DNL")
    missing = sorted(set(range(present[0], present[-1] + 1)) - set(present))
    if missing:
        raise MeasurementError(f"codes {missing} never occur inside the range")
    inner = np.array([histogram[code] for code in present[1:-1]], dtype=float)
    dnl = inner / inner.mean() - 1.0
    return histogram, float(np.max(np.abs(dnl)))


def density(folder, header, netlist, half_supply):
    values = block_parameters(folder, header, netlist, half_supply)

    # Jitter from the noise analyses of the jitter bench
    check_log(run_deck("jitter", folder, header, netlist), analyses=4, marker="No. of Data Rows")
    values["jitter_rms"] = jitter_estimate(folder)
    parameters = write_parameters(folder, values, "density")

    # Convert seeded photons that fall uniformly over four clock periods
    frames = density_frames(DENSITY_COUNT)
    write_photons(folder / "density_photons.txt", frames)
    print(f"density: {DENSITY_COUNT} photons, seed {DENSITY_SEED}, jitter {values['jitter_rms'] * 1e12:.2f} ps rms")
    codes, _ = frame_events(icarus(folder, "model_frames.sv", "density_frames.vvp",
                                   [f"+ds_params={parameters}", f"+photons={folder / 'density_photons.txt'}",
                                    "+quiet"], timeout_s=1500))
    results = assign_codes(frames, codes)
    overflows = sum(overflow for _, overflow in results)
    if overflows:
        raise MeasurementError(f"{overflows} photons overflowed")
    histogram, dnl = code_density([code for code, _ in results])
    with open(folder / "density_histogram.txt", "w") as handle:
        handle.write("# code count\n")
        for code in sorted(histogram):
            handle.write(f"{code} {histogram[code]}\n")
    print("code histogram: " + " ".join(f"{code}:{histogram[code]}" for code in sorted(histogram)))
    print(f"dnl_lsb = {dnl:.4f}")


def trip(folder, header, netlist, half_supply):
    trip_v = comparator_trip(folder, header, netlist, half_supply)
    print(f"trip: static trip of the comparator {trip_v * 1e3:.3f} mV, the model's offset from it")
    print(f"comparator_offset_mv = {(trip_v - (VREF_V - PRESET_V)) * 1e3:.3f}")


BENCHES = {"model": model, "density": density, "trip": trip}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a model bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()
        half_supply = environment_float("SIGNOFF_VDDD") / 2
        BENCHES[arguments.bench](folder, header, netlist, half_supply)
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
