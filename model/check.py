# ----------------------------------------------------------------------------
# check.py           model figures against transistor testbenches
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from .spice import SimulationError, parse_figures, require

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS_DBM = (-20.0, -26.0)

# IM3 relative to the tones falls 12 dB for 6 dB in the small-signal range;
# a fall within 1.5 dB of that keeps the IM3 slope within 3 +- 0.25
IM3_FALL_DB = (10.5, 13.5)


def figures(folder, bench, run, log, names):
    path = Path(folder) / "spec" / bench / run / log
    if not path.exists():
        raise SimulationError(f"no log {path}")
    return require(parse_figures(path.read_text(errors="replace")), names, str(path))


def two_tone(folder, corner, level):
    return figures(folder, "model_two_tone", f"{corner}_tone_dbm_{level:.1f}", "post.log",
                   ["two_tone_iip3_dbm", "two_tone_gain_db", "two_tone_im3_dbc"])


def main(corners_folder, two_tone_folder):
    print("| Corner | Model NF (dB) | rx_nf NF (dB) | Difference (dB) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        model = figures(corners_folder, "model", corner, "command.log", ["nf_db"])["nf_db"]
        circuit = figures(corners_folder, "rx_nf", corner, "run.log", ["nf_db"])["nf_db"]
        print(f"| {corner} | {model:.2f} | {circuit:.2f} | {model - circuit:+.2f} |")

    print()
    print("| Corner | Model IIP3 (dBm) | Two-tone IIP3 at -20 / -26 dBm (dBm) | Difference (dB) "
          "| IM3 at -20 / -26 dBm (dBc) | IM3 fall (dB) |")
    print("|---|---|---|---|---|---|")
    failures = []
    for corner in CORNERS:
        model = figures(corners_folder, "model", corner, "command.log", ["iip3_dbm"])["iip3_dbm"]
        high, low = (two_tone(two_tone_folder, corner, level) for level in LEVELS_DBM)
        fall = high["two_tone_im3_dbc"] - low["two_tone_im3_dbc"]
        if not IM3_FALL_DB[0] <= fall <= IM3_FALL_DB[1]:
            failures.append(f"{corner}: IM3 falls {fall:.2f} dB for 6 dB, outside "
                            f"{IM3_FALL_DB[0]} dB to {IM3_FALL_DB[1]} dB")
        differences = [model - run["two_tone_iip3_dbm"] for run in (high, low)]
        print(f"| {corner} | {model:.2f} | {high['two_tone_iip3_dbm']:.2f} / {low['two_tone_iip3_dbm']:.2f} "
              f"| {differences[0]:+.2f} / {differences[1]:+.2f} "
              f"| {high['two_tone_im3_dbc']:.1f} / {low['two_tone_im3_dbc']:.1f} | {fall:.2f} |")
    for failure in failures:
        print(f"model check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m model.check CORNERS_FOLDER TWO_TONE_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except SimulationError as failure:
        print(f"model check: {failure}", file=sys.stderr)
        sys.exit(1)
