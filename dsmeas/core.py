# Core bench measurement

import numpy as np

from dsmeas import MeasurementError, split_lines
from dsmeas.fit import stretch_fit
from dsmeas.oplog import check_log_file
from dsmeas.wave import crossings, read_table

# Bench timing of benches/core.sp. The charge edge starts 50 ps before START_S and reaches
# the switch gates through the drivers, so CAP is still at rest at REST_S.
START_S = 5e-9
REST_S = 4.9e-9
LEAST_RISE_V = 0.002


def read_windows(path):
    """Return the run indices and charge windows that the deck lists, one 'INDEX WINDOW' a line."""
    lines = split_lines(path)
    runs = []
    for number, fields in enumerate(lines, 1):
        try:
            index, window = int(fields[0]), float(fields[1])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"{path.name} line {number}: expected an index and a window") from error
        if len(fields) != 2 or not 0 < window < 1e-7:
            raise MeasurementError(f"{path.name} line {number}: '{' '.join(fields)}' is no charge window")
        runs.append((index, window))
    if len(runs) < 5:
        raise MeasurementError(f"{path.name} lists {len(runs)} charge windows, a fit needs 5")
    return runs


def return_time(time, cap, window_s):
    """Return the time from the stop until CAP falls back to its rest level, the rest level and the peak."""
    time = np.asarray(time, dtype=float)
    cap = np.asarray(cap, dtype=float)
    stop = START_S + window_s
    if time.size < 2 or time[0] > REST_S or time[-1] <= stop:
        raise MeasurementError("the waveform does not cover the rest level and the stop")
    rest = float(np.interp(REST_S, time, cap))

    # the return is the first fall through the rest level after the peak
    top = int(np.argmax(np.where(time >= START_S, cap, -np.inf)))
    peak = float(cap[top])
    if peak - rest < LEAST_RISE_V:
        raise MeasurementError(f"CAP rose {(peak - rest) * 1e3:.2f} mV in a {window_s * 1e9:.2f} ns window")
    back = crossings(time[top:], cap[top:], rest, "fall") if top + 1 < time.size else []
    if not len(back):
        raise MeasurementError(f"CAP never returned to {rest:.4f} V after a {window_s * 1e9:.2f} ns window")
    return float(back[0] - stop), rest, peak


def measure(folder):
    runs = read_windows(folder / "core.dat")
    check_log_file(folder / "run.log", analyses=len(runs))
    windows, returns = [], []
    print("core: time for CAP to return to rest against the charge window")
    for index, window in runs:
        table = read_table(folder / f"core_{index}.dat")
        if "v(cap)" not in table:
            raise MeasurementError(f"core_{index}.dat holds no v(cap)")
        back, rest, peak = return_time(table["time"], table["v(cap)"], window)
        print(f"  window {window * 1e9:5.2f} ns  rest {rest:.4f} V  peak {peak:.4f} V  return {back * 1e9:7.3f} ns")
        windows.append(window)
        returns.append(back)
    k, inl = stretch_fit(windows, returns)
    print(f"inl_pct = {inl:.4f}")
    print(f"k = {k:.5f}")
