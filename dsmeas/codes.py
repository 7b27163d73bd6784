# Code error and monotonicity

import numpy as np

from dsmeas import MeasurementError

LSB_S = 4e-9 / 14


def _pairs(intervals_s, codes):
    t = np.asarray(intervals_s, dtype=float)
    if t.ndim != 1 or t.size != len(codes) or t.size < 2:
        raise MeasurementError("intervals and codes must be two lists of equal length, at least 2")
    for code in codes:
        if code is None or int(code) != code or not 0 <= code <= 31:
            raise MeasurementError(f"not a 5-bit code: {code!r}")
    order = np.argsort(t, kind="stable")
    return t[order], np.asarray(codes, dtype=float)[order]


def code_error(intervals_s, codes, lsb_s=LSB_S):
    """Return the largest code error in LSB after the best constant offset, and that offset."""
    t, c = _pairs(intervals_s, codes)
    error = c - t / lsb_s
    offset = 0.5 * (error.max() + error.min())
    return float(0.5 * (error.max() - error.min())), float(offset)


def monotonic(intervals_s, codes):
    """Return True when no code falls as the interval grows."""
    _, c = _pairs(intervals_s, codes)
    return bool(np.all(np.diff(c) >= 0))
