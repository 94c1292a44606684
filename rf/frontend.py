# ----------------------------------------------------------------------------
# frontend.py    path gains of the whole-circuit mode walk
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rf.fourier import WindowError, phasor
from rf.waveform import WaveformError, read_vectors

# wrdata column order of benches/frontend.sp
SOURCES = ("tx", "bt", "ant")
PORTS = ("ant", "tx", "bt", "rxo")
COLUMNS = ("e_tx", "e_bt", "e_ant", "g_tx", "g_bt", "g_ant", "m2", "m1", "m0") + PORTS + ("g_big", "lna_gate")

MODE_NAMES = {0: "standby", 1: "tx", 2: "bt", 3: "rx_high_gain", 4: "rx_bypass",
              5: "illegal_101", 6: "illegal_110", 7: "illegal_111"}

# on-path limits in dB (min, max); the reverse of an on path is exempt from the leakage rule
ON_PATHS = {
    1: {("tx", "ant"): (-2.0, None)},
    2: {("bt", "ant"): (-2.5, None)},
    3: {("ant", "rxo"): (10.0, None)},
    4: {("ant", "rxo"): (-12.0, 0.0)},
}
OFF_PATH_MAX_DB = -15.0
LNA_LEAK_BELOW_DB = 20.0


class FrontendError(ValueError):
    pass


@dataclass
class PathGain:
    mode: int
    source: str
    port: str
    gain_db: float
    bound: str
    ok: bool


def windows(time, gate, settle):
    """(start, stop) of each stretch where the gate is fully on, less `settle` at its front."""
    on = gate > 0.99
    edges = np.flatnonzero(np.diff(on.astype(int)))
    starts = [time[i + 1] for i in edges if not on[i]]
    stops = [time[i] for i in edges if on[i]]
    if on[0]:
        starts.insert(0, time[0])
    if on[-1]:
        stops.append(time[-1])
    return [(start + settle, stop) for start, stop in zip(starts, stops) if stop - start > settle]


def mode_at(columns, time, instant):
    levels = [np.interp(instant, time, columns[name]) for name in ("m2", "m1", "m0")]
    high = 0.5 * max(np.max(columns[name]) for name in ("m2", "m1", "m0"))
    if high <= 0:
        raise FrontendError("the mode pins never rise")
    code = 0
    for level in levels:
        if abs(level - high) < 0.3 * high:
            raise FrontendError(f"a mode pin sits at {level:.2f} V mid-rail at {instant * 1e9:.1f} ns")
        code = 2 * code + (level > high)
    return code


def path_gains(time, columns, frequency, settle):
    period = 1.0 / frequency
    gains = {}
    for source in SOURCES:
        for start, stop in windows(time, columns["g_" + source], settle):
            cycles = int((stop - start) / period)
            if cycles < 4:
                raise FrontendError(f"{source} window at {start * 1e9:.1f} ns holds {cycles} cycles")
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 8 * cycles:
                raise FrontendError(f"{source} window at {start * 1e9:.1f} ns is sampled too coarsely")
            cut = time[inside]
            emf = abs(phasor(cut, columns["e_" + source][inside], frequency, cycles))
            if emf <= 0:
                raise FrontendError(f"{source} window at {start * 1e9:.1f} ns has no tone")
            mode = mode_at(columns, time, 0.5 * (start + stop))
            if (mode, source) in gains:
                raise FrontendError(f"two {source} windows in mode {mode:03b}")
            gains[(mode, source)] = {
                port: 20 * math.log10(max(2 * abs(phasor(cut, columns[port][inside], frequency, cycles)) / emf, 1e-12))
                for port in PORTS if port != source
            }
    missing = [(mode, source) for mode in MODE_NAMES for source in SOURCES if (mode, source) not in gains]
    if missing:
        text = ", ".join(f"{source} in {mode:03b}" for mode, source in missing)
        raise FrontendError(f"no tone window for {text}")
    return gains


def clamp_peak(time, columns, settle):
    """Largest |V| of the LNA gate during the strong bypass tone, and its mode."""
    stretches = windows(time, columns["g_big"], settle)
    if len(stretches) != 1:
        raise FrontendError(f"{len(stretches)} strong-tone windows, one expected")
    start, stop = stretches[0]
    mode = mode_at(columns, time, 0.5 * (start + stop))
    if mode != 4:
        raise FrontendError(f"the strong tone falls in mode {mode:03b}, not in RX bypass")
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(columns["lna_gate"][inside])))


def judge(gains):
    paths = []
    for (mode, source), ports in sorted(gains.items()):
        on = ON_PATHS.get(mode, {})
        reverse = {(port, source) for source, port in on}
        for port, gain in ports.items():
            key = (source, port)
            if key in on:
                low, high = on[key]
                ok = (low is None or gain >= low) and (high is None or gain <= high)
                bound = f"{'' if low is None else f'>= {low:g}'}{'' if high is None else f' <= {high:g}'}".strip()
            elif key in reverse:
                ok, bound = True, "reverse of on path"
            elif mode == 3 and port == "rxo":
                through = gains[(3, "ant")]["rxo"]
                ok = gain <= through - LNA_LEAK_BELOW_DB
                bound = f"<= {through - LNA_LEAK_BELOW_DB:.1f} (ANT->RXO less {LNA_LEAK_BELOW_DB:g})"
            else:
                ok = gain <= OFF_PATH_MAX_DB
                bound = f"<= {OFF_PATH_MAX_DB:g}"
            paths.append(PathGain(mode, source, port, gain, bound, ok))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="path gains of the frontend mode walk")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "frontend.dat"))
    parser.add_argument("--freq", type=float, default=2.45e9)
    parser.add_argument("--settle", type=float, default=3e-9)
    args = parser.parse_args(argv)

    try:
        time, vectors = read_vectors(Path(args.file), len(COLUMNS))
        columns = dict(zip(COLUMNS, vectors))
        gains = path_gains(time, columns, args.freq, args.settle)
        gate_peak = clamp_peak(time, columns, args.settle)
    except (WaveformError, WindowError, FrontendError, OSError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1

    paths = judge(gains)
    print(f"{'code':>4}  {'mode':<13} {'path':<10} {'gain dB':>8}  bound")
    for path in paths:
        mark = "" if path.ok else "  ERROR"
        name = f"{path.source}->{path.port}"
        print(f"{path.mode:03b}   {MODE_NAMES[path.mode]:<13} {name:<10} {path.gain_db:8.2f}  {path.bound}{mark}")

    rx_through = gains[(3, "ant")]["rxo"]
    leak = max(gains[(3, "tx")]["rxo"], gains[(3, "bt")]["rxo"])
    off = max(path.gain_db for path in paths if path.bound == f"<= {OFF_PATH_MAX_DB:g}")
    print(f"errors = {sum(not path.ok for path in paths)}")
    print(f"tx_gain_db = {gains[(1, 'tx')]['ant']:.3f}")
    print(f"bt_gain_db = {gains[(2, 'bt')]['ant']:.3f}")
    print(f"rx_gain_db = {rx_through:.3f}")
    print(f"bypass_gain_db = {gains[(4, 'ant')]['rxo']:.3f}")
    print(f"rx_leak_margin_db = {rx_through - leak:.3f}")
    print(f"worst_off_path_db = {off:.3f}")
    print(f"lna_gate_peak_v = {gate_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
