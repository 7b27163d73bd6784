# Jitter estimate from noise spectra

import numpy as np

from dsmeas import MeasurementError

BOLTZMANN = 1.380649e-23


def _spectrum(freq_hz, density):
    f = np.asarray(freq_hz, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasurementError("a spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasurementError("a spectrum holds a value that is not a number")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("spectrum frequencies must be positive and rising")
    if np.any(s < 0):
        raise MeasurementError("a noise density is negative")
    return f, s


def window_charge_rms(freq_hz, density, window_s, points_per_cycle=40, cycles=40):
    """Return the rms charge of a noise current integrated over a window, in C.

    density is the one-sided current noise in A/sqrt(Hz). The window weights the power
    spectrum by (sin(pi f T) / (pi f))^2, which is T^2 at low frequency and averages to
    1 / (2 pi^2 f^2) above a few cycles of the window. Noise below the first frequency of the
    spectrum is left out.
    """
    f, s = _spectrum(freq_hz, density)
    if window_s <= 0:
        raise MeasurementError("the window must be longer than zero")
    power = s ** 2
    corner = cycles / window_s

    # Resolve the sinc oscillations on a linear grid below the corner
    top = min(corner, f[-1])
    fine = np.union1d(np.geomspace(f[0], top, 2000),
                      np.linspace(f[0], top, int(points_per_cycle * cycles) + 1))
    fine_power = np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(power, 1e-300))))
    weight = (np.sin(np.pi * fine * window_s) / (np.pi * fine)) ** 2
    total = np.trapezoid(fine_power * weight, fine)

    # Average the weight above the corner
    tail = f >= corner
    if np.count_nonzero(tail) >= 2:
        ft = f[tail]
        total += np.trapezoid(power[tail] / (2 * np.pi ** 2 * ft ** 2), ft)
    return float(np.sqrt(total))


def integrated_rms(freq_hz, density):
    """Return the rms of a one-sided density (unit/sqrt(Hz)) over the spectrum's span."""
    f, s = _spectrum(freq_hz, density)
    return float(np.sqrt(np.trapezoid(s ** 2, f)))


def ktc_rms_v(cap_f, temp_c):
    if cap_f <= 0:
        raise MeasurementError("capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / cap_f))


def combine_rms(parts):
    """Return the root sum of squares of independent parts."""
    values = np.asarray(list(parts), dtype=float)
    if values.size == 0 or np.any(~np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("jitter parts must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))
