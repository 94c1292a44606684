# ----------------------------------------------------------------------------
# waveform.py    read ngspice wrdata waveform files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, min_points=16):
    """Return (time, value) of the first vector of an ngspice wrdata file."""
    time, values = read_vectors(path, 1, min_points)
    return time, values[0]


def read_vectors(path, count, min_points=16):
    """Return time and the first `count` vectors of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {text[:60]!r}") from None
            if width is None:
                if len(values) < 2 * count or len(values) % 2:
                    raise WaveformError(f"{path}:{number}: expected {count} time/value pairs, got {len(values)} columns")
                width = len(values)
            elif len(values) != width:
                raise WaveformError(f"{path}:{number}: truncated row ({len(values)} of {width} columns)")
            rows.append([values[0]] + values[1 : 2 * count : 2])

    if len(rows) < min_points:
        raise WaveformError(f"{path}: {len(rows)} points, at least {min_points} needed")

    data = np.asarray(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing")
    return time, data[:, 1:].T
