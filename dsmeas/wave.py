# Waveform files and edges

import numpy as np

from dsmeas import MeasurementError


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} named columns")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, edge):
    """Return the times at which value crosses level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value differ in shape or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    index = np.flatnonzero(hit)
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])
