# Arming delay from probe frames

import numpy as np

from dsmeas import MeasurementError

# A photon inside the arming delay stops one clock later, which adds 14 codes.
JUMP_CODES = 7


def arming_boundary(offsets_s, codes):
    """Return the arming delay from photons placed at offsets before one clock edge.

    Offsets below the delay stop on the next edge and give codes about 14 higher. The
    boundary is the midpoint between the last such offset and the first that stops in time.
    """
    t = np.asarray(offsets_s, dtype=float)
    if t.ndim != 1 or t.size != len(codes) or t.size < 2:
        raise MeasurementError("offsets and codes must be two lists of equal length, at least 2")
    if any(code is None for code in codes):
        raise MeasurementError("a probe frame gave no code")
    order = np.argsort(t, kind="stable")
    t = t[order]
    c = np.asarray(codes, dtype=float)[order]
    big = np.flatnonzero(np.abs(np.diff(c)) >= JUMP_CODES)
    shown = c.astype(int).tolist()
    if big.size == 0:
        raise MeasurementError(
            f"no stop moved to the next edge between {t[0] * 1e9:.3f} and {t[-1] * 1e9:.3f} ns: codes {shown}")
    if big.size > 1:
        raise MeasurementError(f"the stop edge changes more than once: codes {shown}")
    if c[big[0] + 1] > c[big[0]]:
        raise MeasurementError(f"a later photon stops a clock later: codes {shown}")
    index = big[0]
    return float(0.5 * (t[index] + t[index + 1]))
