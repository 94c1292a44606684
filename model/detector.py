# ----------------------------------------------------------------------------
# detector.py        peak detector transfer fitted to five tones
# ----------------------------------------------------------------------------

import numpy as np


class FitError(ValueError):
    pass


def transfer(amplitude, rise):
    """Quadratic fit of detector rise against tone amplitude: offset, gain, curvature."""
    amplitude = np.asarray(amplitude, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if amplitude.shape != rise.shape or amplitude.size < 4:
        raise FitError("a fit needs at least four amplitudes, each with its rise")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(rise))):
        raise FitError("amplitude or rise not finite")
    if np.any(np.diff(amplitude) <= 0):
        raise FitError("amplitudes must rise")

    curvature, gain, offset = np.polyfit(amplitude, rise, 2)
    residual = rise - np.polyval([curvature, gain, offset], amplitude)
    return {"offset": offset, "gain": gain, "curvature": curvature,
            "fit_error": float(np.max(np.abs(residual)))}


def output(fit, amplitude):
    return fit["offset"] + fit["gain"] * amplitude + fit["curvature"] * amplitude**2
