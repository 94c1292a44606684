# ----------------------------------------------------------------------------
# check.py           model figures against transistor testbenches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from .spice import SimulationError, parse_figures, require

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def figures(folder, bench, corner, log, names):
    path = Path(folder) / "spec" / bench / corner / log
    if not path.exists():
        raise SimulationError(f"no log {path}")
    return require(parse_figures(path.read_text(errors="replace")), names, str(path))


def main(corners_folder, two_tone_folder):
    print("| Corner | Model NF (dB) | rx_nf NF (dB) | Difference (dB) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        model = figures(corners_folder, "model", corner, "command.log", ["nf_db"])["nf_db"]
        circuit = figures(corners_folder, "rx_nf", corner, "run.log", ["nf_db"])["nf_db"]
        print(f"| {corner} | {model:.2f} | {circuit:.2f} | {model - circuit:+.2f} |")

    model = figures(corners_folder, "model", "tt", "command.log", ["iip3_dbm"])["iip3_dbm"]
    tones = figures(two_tone_folder, "model_two_tone", "tt", "post.log",
                    ["two_tone_iip3_dbm", "two_tone_gain_db", "two_tone_im3_dbc"])
    print()
    print("| Corner | Model IIP3 (dBm) | Two-tone IIP3 (dBm) | Difference (dB) | Two-tone gain (dB) | IM3 (dBc) |")
    print("|---|---|---|---|---|---|")
    print(f"| tt | {model:.2f} | {tones['two_tone_iip3_dbm']:.2f} | "
          f"{model - tones['two_tone_iip3_dbm']:+.2f} | {tones['two_tone_gain_db']:.2f} | "
          f"{tones['two_tone_im3_dbc']:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m model.check CORNERS_FOLDER TWO_TONE_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except SimulationError as failure:
        print(f"model check: {failure}", file=sys.stderr)
        sys.exit(1)
