# ----------------------------------------------------------------------------
# two_tone.py        IIP3 from the two-tone transient of the RX chain
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from rf.fourier import WindowError, phasor
from rf.waveform import WaveformError, read_wrdata

SPACING = 50e6
LOW, HIGH = 48, 50              # tones at 2.40 and 2.50 GHz
TONE_DBM = -20.0
EMF = 63.25e-3


def intercept(time, rxo):
    """IIP3 in dBm available at ANT and the gain of each tone."""
    amplitude = {k: abs(phasor(time, rxo, SPACING, cycles=1, harmonic=k))
                 for k in (2 * LOW - HIGH, LOW, HIGH, 2 * HIGH - LOW)}
    fundamental = (amplitude[LOW] + amplitude[HIGH]) / 2
    product = (amplitude[2 * LOW - HIGH] + amplitude[2 * HIGH - LOW]) / 2
    if product <= 0:
        raise WindowError("no third-order product in the window")
    return {
        "two_tone_iip3_dbm": TONE_DBM + 10 * math.log10(fundamental / product),
        "two_tone_gain_db": 20 * math.log10(2 * fundamental / EMF),
        "two_tone_im3_dbc": 20 * math.log10(product / fundamental),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, rxo = read_wrdata(folder / "two_tone.dat")
        figures = intercept(time, rxo)
    except (OSError, WaveformError, WindowError) as failure:
        print(f"two_tone: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
