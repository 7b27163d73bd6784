# Codes read back from the converter benches

import numpy as np

from dsmeas import MeasurementError
from dsmeas.schedule import CLOCK_PERIOD_S, FRAME_PITCH
from dsmeas.wave import crossings

# Sample the code in the middle of the one-clock valid pulse
SAMPLE_DELAY_S = CLOCK_PERIOD_S / 2


def read_codes(table, level, bits=5):
    """Return (time, code, overflow) for every rising edge of valid."""
    time = table["time"]
    result = []
    for edge in crossings(time, table["v(valid)"], level, "rise"):
        at = edge + SAMPLE_DELAY_S
        if at > time[-1]:
            raise MeasurementError(f"valid at {edge * 1e9:.2f} ns rises too close to the end of the run")
        code = sum(int(np.interp(at, time, table[f"v(code{bit})"]) > level) << bit for bit in range(bits))
        overflow = bool(np.interp(at, time, table["v(overflow)"]) > level)
        result.append((float(edge), code, overflow))
    return result


def assign(frames, events, window_s=FRAME_PITCH * CLOCK_PERIOD_S):
    """Match each frame with the one valid that follows its photon; fail on a lost or extra code."""
    photons = np.array([frame.photon_s for frame in frames])
    matched = [None] * len(frames)
    for time, code, overflow in events:
        index = int(np.searchsorted(photons, time)) - 1
        if index < 0 or time - photons[index] > window_s:
            raise MeasurementError(f"a code ({code}) came at {time * 1e9:.2f} ns with no photon before it")
        if matched[index] is not None:
            raise MeasurementError(f"frame {index} gave two codes")
        matched[index] = (code, overflow)
    lost = [index for index, value in enumerate(matched) if value is None]
    if lost:
        shown = ", ".join(str(index) for index in lost[:10]) + (" and more" if len(lost) > 10 else "")
        raise MeasurementError(f"{len(lost)} frames gave no code: {shown}")
    return matched


def charge_windows(table, node, level, frames):
    """Return the (start, stop) of the charge window at the source switch gate of each frame."""
    time = table["time"]
    falls = crossings(time, table[node], level, "fall")
    rises = crossings(time, table[node], level, "rise")
    result = []
    for frame in frames:
        start = frame.photon_s - CLOCK_PERIOD_S / 4
        fall = falls[(falls > start) & (falls < start + 3 * CLOCK_PERIOD_S)]
        if fall.size != 1:
            raise MeasurementError(f"{fall.size} charge starts near the photon at {frame.photon_s * 1e9:.2f} ns")
        rise = rises[rises > fall[0]]
        if rise.size == 0:
            raise MeasurementError(f"charge from {fall[0] * 1e9:.2f} ns never stops")
        result.append((float(fall[0]), float(rise[0])))
    return result


def gate_intervals(table, node, level, frames):
    """Return the charge window at the source switch gate of each frame (falling to rising edge)."""
    return [stop - start for start, stop in charge_windows(table, node, level, frames)]
