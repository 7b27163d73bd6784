# Stretch factor fit

import numpy as np

from dsmeas import MeasurementError


def _series(input_s, stretched_s):
    x = np.asarray(input_s, dtype=float)
    y = np.asarray(stretched_s, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("input and stretched times differ in shape")
    if x.size < 3:
        raise MeasurementError(f"a fit needs at least 3 intervals, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a time is not a finite number")
    if np.unique(x).size != x.size:
        raise MeasurementError("an input interval appears twice")
    return x, y


def stretch_fit(input_s, stretched_s):
    """Return the least-squares slope and the largest deviation from the line in % of span."""
    x, y = _series(input_s, stretched_s)
    if np.ptp(y) == 0:
        raise MeasurementError("stretched time does not change over the sweep")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    residual = y - (slope * x + intercept)
    return float(slope), float(100.0 * np.max(np.abs(residual)) / span)


def stretch_intercept(input_s, stretched_s):
    """Return the stretched time of the best-fit line at zero input, which holds the preset and delays."""
    x, y = _series(input_s, stretched_s)
    _, intercept = np.polyfit(x, y, 1)
    return float(intercept)
