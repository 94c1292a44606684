# ----------------------------------------------------------------------------
# fourier.py     phasor of a tone from unevenly sampled transients
# ----------------------------------------------------------------------------

import numpy as np

# numpy before 2.0 names it trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


class WindowError(ValueError):
    pass


def phasor(time, value, frequency, cycles, harmonic=1):
    """Complex peak amplitude of `harmonic` over the last `cycles` whole periods.

    For v(t) = A*cos(w*t + phi) the result is A*exp(j*phi). The transient
    solver steps unevenly, so the Fourier integral is taken with the
    trapezoid rule on the samples themselves, with the window's ends
    interpolated onto the exact period boundaries.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-6 * period:
        have = (stop - time[0]) / period
        raise WindowError(f"{cycles} cycles asked, the waveform holds {have:.1f}")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    omega = 2.0 * np.pi * frequency * harmonic
    kernel = samples * np.exp(-1j * omega * grid)
    return 2.0 / (cycles * period) * trapezoid(kernel, grid)


def tone_power_dbm(amplitude, resistance):
    """Power in dBm of a sine of peak `amplitude` across `resistance`."""
    watts = abs(amplitude) ** 2 / (2.0 * resistance)
    if watts <= 0:
        return -np.inf
    return 10.0 * np.log10(watts / 1e-3)
