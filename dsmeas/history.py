# Stretched time and its dependence on the frame before

import numpy as np

from dsmeas import MeasurementError
from dsmeas.schedule import CLOCK_PERIOD_S, FRAME_PITCH
from dsmeas.frames import charge_windows
from dsmeas.wave import crossings


def stretched_times(table, gate, comp, level, frames):
    """Return each frame's stretched time, from the charge stop at the source switch gate to the fall of comp."""
    missing = [name for name in ("time", gate, comp) if name not in table]
    if missing:
        raise MeasurementError(f"the table lacks {', '.join(missing)}")
    time = table["time"]
    falls = crossings(time, table[comp], level, "fall")
    result = []
    for frame, (_, stop_s) in zip(frames, charge_windows(table, gate, level, frames)):
        # Take the first fall of comp after the stop, inside the frame
        if np.interp(stop_s, time, table[comp]) <= level:
            raise MeasurementError(f"comp is already low at the charge stop at {stop_s * 1e9:.2f} ns")
        fall = falls[(falls > stop_s) & (falls < frame.photon_s + FRAME_PITCH * CLOCK_PERIOD_S)]
        if fall.size == 0:
            raise MeasurementError(f"comp never falls after the charge stop at {stop_s * 1e9:.2f} ns")
        result.append(float(fall[0] - stop_s))
    return result


def history_spread(reference_s, others_s):
    """Return the largest difference, either sign, of the other frames' stretched times from the reference."""
    values = np.asarray(others_s, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no frame to compare with the reference")
    if not (np.isfinite(reference_s) and reference_s > 0 and np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasurementError("a stretched time is missing or not positive")
    return float(np.max(np.abs(values - reference_s)))
