# Bias start-up after a supply ramp

import numpy as np

from dsmeas import MeasurementError

BAND_V = 1e-3
# Supply ramp of each copy in benches/powerup.sp
RAMPS_S = {"fast": 10e-9, "medium": 1e-6, "slow": 100e-6}
BIAS_LINES = ("iref", "xcore.vbnc", "xcore.vbp", "xcore.vbpc", "vcmp_p", "vcmp_n", "xarm_delay.nbias")
# A line must stay inside its band for this long before the run ends.
HOLD_S = 10e-6


def named_columns(table, names):
    """Return the named columns of a table, failing on any that is missing."""
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"the table lacks {', '.join(missing)}")
    return {name: table[name] for name in names}


def settle_time(time, value, ramp_end_s, band_v=BAND_V, hold_s=HOLD_S):
    """Return the time after the ramp's end at which a line last leaves the band around its final value."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("a sample is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise")
    if not t[0] <= ramp_end_s < t[-1]:
        raise MeasurementError(f"the ramp's end at {ramp_end_s * 1e6:.3f} us lies outside the run")

    # Find the last sample outside the band
    distance = np.abs(v - v[-1])
    outside = np.flatnonzero(distance > band_v)
    if outside.size == 0:
        raise MeasurementError("the line never leaves its final value, so it never ramped")
    index = outside[-1]

    # Interpolate where it enters the band for good
    fraction = (distance[index] - band_v) / (distance[index] - distance[index + 1])
    leave_s = t[index] + fraction * (t[index + 1] - t[index])
    if t[-1] - leave_s < hold_s:
        raise MeasurementError(f"the line is inside its band for only {(t[-1] - leave_s) * 1e6:.2f} us "
                               f"before the run ends, less than {hold_s * 1e6:.0f} us")
    return float(leave_s - ramp_end_s)


def latest_settle(time, lines, ramp_end_s, band_v=BAND_V, hold_s=HOLD_S):
    """Return the latest settling time over several lines of one ramp, and the name of that line."""
    if not lines:
        raise MeasurementError("no bias line to judge")
    times = {name: settle_time(time, value, ramp_end_s, band_v, hold_s) for name, value in lines.items()}
    name = max(times, key=times.get)
    return times[name], name


def final_high(value, level):
    """Return True when a logic output ends above the level."""
    v = np.asarray(value, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasurementError("the output holds no finite samples")
    return bool(v[-1] > level)
