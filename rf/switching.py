# ----------------------------------------------------------------------------
# switching.py   path settling time after each mode change
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rf.fourier import WindowError, phasor
from rf.frontend import windows
from rf.waveform import WaveformError, read_vectors

# wrdata column order of benches/switching.sp
COLUMNS = ("e_tx", "e_bt", "e_ant", "g_tx", "g_bt", "g_ant", "m2", "m1", "m0", "ant", "tx", "bt", "rxo")
PINS = ("m2", "m1", "m0")

# mode code: (path name, tone source, measured port)
PATHS = {
    1: ("tx", "tx", "ant"),
    2: ("bt", "bt", "ant"),
    3: ("rx_high_gain", "ant", "rxo"),
    4: ("rx_bypass", "ant", "rxo"),
}
TOLERANCE_DB = 0.1
MIN_SAMPLES = 4
MIN_SETTLED_US = 1.5


class SwitchingError(ValueError):
    pass


def pin_edges(time, columns):
    """Times where a mode pin crosses mid-rail, changes of one code merged."""
    high = max(float(np.max(columns[name])) for name in PINS)
    if high <= 0:
        raise SwitchingError("the mode pins never rise")
    crossings = []
    for name in PINS:
        above = columns[name] > 0.5 * high
        for index in np.flatnonzero(np.diff(above.astype(int))):
            value0, value1 = columns[name][index], columns[name][index + 1]
            fraction = (0.5 * high - value0) / (value1 - value0)
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    edges = []
    for instant in sorted(crossings):
        if not edges or instant - edges[-1] > 20e-9:
            edges.append(instant)
    return edges, high


def code_at(columns, time, instant, high):
    code = 0
    for name in PINS:
        level = np.interp(instant, time, columns[name])
        if abs(level - 0.5 * high) < 0.2 * high:
            raise SwitchingError(f"pin {name} sits mid-rail at {instant * 1e9:.1f} ns")
        code = 2 * code + (level > 0.5 * high)
    return code


def samples(time, columns, frequency, settle):
    """(mid time, source, gain to every other port in dB) of every tone window."""
    period = 1.0 / frequency
    found = []
    for source in ("tx", "bt", "ant"):
        for start, stop in windows(time, columns["g_" + source], settle):
            cycles = int((stop - start) / period)
            if cycles < 4:
                raise SwitchingError(f"{source} window at {start * 1e9:.1f} ns holds {cycles} cycles")
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 8 * cycles:
                raise SwitchingError(f"{source} window at {start * 1e9:.1f} ns is sampled too coarsely")
            cut = time[inside]
            emf = abs(phasor(cut, columns["e_" + source][inside], frequency, cycles))
            if emf <= 0:
                raise SwitchingError(f"{source} window at {start * 1e9:.1f} ns has no tone")
            gains = {}
            for port in ("ant", "tx", "bt", "rxo"):
                if port != source:
                    amplitude = 2 * abs(phasor(cut, columns[port][inside], frequency, cycles))
                    gains[port] = 20 * math.log10(max(amplitude / emf, 1e-12))
            found.append((0.5 * (start + stop), source, gains))
    return sorted(found, key=lambda item: item[0])


def settling_time(delays, gains, tolerance=TOLERANCE_DB):
    """Delay after which every gain stays within `tolerance` of the last one.

    The last sample is the settled gain. Between the last sample outside the
    band and the next one the error is taken as exponential, so the crossing
    is interpolated on its logarithm. With no sample outside, the first
    delay is returned as an upper bound.
    """
    if len(delays) != len(gains) or len(delays) < MIN_SAMPLES:
        raise SwitchingError(f"{len(delays)} samples, at least {MIN_SAMPLES} needed")
    if np.any(np.diff(delays) <= 0):
        raise SwitchingError("sample delays are not increasing")
    errors = np.abs(np.asarray(gains[:-1]) - gains[-1])
    outside = np.flatnonzero(errors > tolerance)
    if outside.size == 0:
        return float(delays[0]), True
    last = int(outside[-1])
    if last == len(errors) - 1:
        return float(delays[-1]), False
    before, after = errors[last], max(errors[last + 1], 1e-6)
    fraction = (math.log(before) - math.log(tolerance)) / (math.log(before) - math.log(after))
    return float(delays[last] + fraction * (delays[last + 1] - delays[last])), False


def steps(time, columns, frequency, settle):
    edges, high = pin_edges(time, columns)
    taken = samples(time, columns, frequency, settle)
    results = []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1]
        code = code_at(columns, time, min(edge + 50e-9, 0.5 * (edge + end)), high)
        inside = [item for item in taken if edge < item[0] < end]
        if code not in PATHS:
            if inside:
                raise SwitchingError(f"tone windows in mode {code:03b}, which has no path")
            continue
        name, source, port = PATHS[code]
        if any(item[1] != source for item in inside):
            raise SwitchingError(f"a tone other than {source} in mode {code:03b}")
        delays = np.array([item[0] - edge for item in inside])
        gains = np.array([item[2][port] for item in inside])
        if len(delays) == 0 or delays[-1] < MIN_SETTLED_US * 1e-6:
            raise SwitchingError(f"no settled sample of {name}, {MIN_SETTLED_US:g} us after its edge")
        delay, bound = settling_time(delays, gains)
        results.append((name, delay, bound, gains[-1], delays, gains))
    names = [result[0] for result in results]
    if sorted(names) != sorted(path[0] for path in PATHS.values()):
        raise SwitchingError(f"paths measured: {', '.join(names) or 'none'}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="path settling after each mode change")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "switching.dat"))
    parser.add_argument("--freq", type=float, default=2.45e9)
    parser.add_argument("--settle", type=float, default=3e-9)
    args = parser.parse_args(argv)

    try:
        time, vectors = read_vectors(Path(args.file), len(COLUMNS))
        results = steps(time, dict(zip(COLUMNS, vectors)), args.freq, args.settle)
    except (WaveformError, WindowError, SwitchingError, OSError) as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1

    for name, delay, bound, settled, delays, gains in results:
        trail = "  ".join(f"{d * 1e6:.1f}:{g - settled:+.3f}" for d, g in zip(delays[:-1], gains[:-1]))
        print(f"{name:<13} settled {settled:7.3f} dB  {'<= ' if bound else ''}{delay * 1e6:.3f} us   {trail}")
    for name, delay, _, settled, _, _ in results:
        print(f"{name}_switching_us = {delay * 1e6:.4f}")
        print(f"{name}_settled_db = {settled:.4f}")
    print(f"switching_time_us = {max(result[1] for result in results) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
