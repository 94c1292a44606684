# ----------------------------------------------------------------------------
# p1db.py        TX-throw compression from the tx_p1db transients
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from rf.compression import SweepError, compression_point
from rf.fourier import WindowError, phasor, tone_power_dbm
from rf.waveform import WaveformError, read_wrdata

STEP_FILE = re.compile(r"^p1db_(-?\d+(?:\.\d+)?)dBm\.dat$")


def sweep_files(folder):
    steps = []
    for path in sorted(Path(folder).iterdir()):
        match = STEP_FILE.match(path.name)
        if match:
            steps.append((float(match.group(1)), path))
    return steps


def measure(folder, frequency, load, cycles, expected):
    steps = sweep_files(folder)
    if len(steps) != expected:
        raise SweepError(f"{folder}: {len(steps)} step files p1db_*dBm.dat, {expected} expected")

    input_dbm, gain_db = [], []
    for available, path in steps:
        time, value = read_wrdata(path)
        amplitude = phasor(time, value, frequency, cycles)
        input_dbm.append(available)
        gain_db.append(tone_power_dbm(amplitude, load) - available)
    return steps, gain_db, compression_point(input_dbm, gain_db)


def main(argv=None):
    parser = argparse.ArgumentParser(description="P1dB of the TX throw from tx_p1db waveforms")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--freq", type=float, default=2.45e9)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--steps", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        steps, gains, result = measure(args.dir, args.freq, args.load, args.cycles, args.steps)
    except (WaveformError, WindowError, SweepError, OSError) as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1

    for (available, _), gain in zip(steps, gains):
        print(f"step {available:5.1f} dBm  gain {gain:7.3f} dB")
    print(f"gain_ss_db = {result.gain_ss_db:.4f}")
    print(f"p1db_dbm = {result.p1db_dbm:.3f}")
    print(f"p1db_lower_bound = {int(result.lower_bound)}")
    if result.lower_bound:
        print(f"note: gain stays within 1 dB through the top step, so P1dB is at least {result.p1db_dbm:.1f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
