# ----------------------------------------------------------------------------
# two_tone.py        IIP3 from the two-tone transient of the RX chain
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from rf.fourier import WindowError, phasor
from rf.waveform import WaveformError, read_wrdata

SPACING = 10e6
LOW, HIGH = 245, 246            # tones at 2.45 and 2.46 GHz
Z0 = 50.0
TONE_LEVEL = re.compile(r"^tone_dbm = (\S+)", re.MULTILINE)


def tone_dbm(log_text):
    match = TONE_LEVEL.search(log_text)
    if not match:
        raise WaveformError("the run's log gives no tone_dbm")
    return float(match.group(1))


def intercept(time, rxo, level_dbm):
    """IIP3 in dBm available at ANT and the gain of each tone."""
    emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (level_dbm / 10))
    amplitude = {k: abs(phasor(time, rxo, SPACING, cycles=1, harmonic=k))
                 for k in (2 * LOW - HIGH, LOW, HIGH, 2 * HIGH - LOW)}
    fundamental = (amplitude[LOW] + amplitude[HIGH]) / 2
    product = (amplitude[2 * LOW - HIGH] + amplitude[2 * HIGH - LOW]) / 2
    if product <= 0:
        raise WindowError("no third-order product in the window")
    return {
        "two_tone_iip3_dbm": level_dbm + 10 * math.log10(fundamental / product),
        "two_tone_gain_db": 20 * math.log10(2 * fundamental / emf),
        "two_tone_im3_dbc": 20 * math.log10(product / fundamental),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        level = tone_dbm((folder / "run.log").read_text(errors="replace"))
        time, rxo = read_wrdata(folder / "two_tone.dat")
        figures = intercept(time, rxo, level)
    except (OSError, WaveformError, WindowError) as failure:
        print(f"two_tone: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
