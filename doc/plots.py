# ----------------------------------------------------------------------------
# plots.py           draws the datasheet's curves from one sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's PNG curves from the run folders of one sign-off run.

    python3 doc/plots.py RUN_FOLDER [--out doc/plots]

RUN_FOLDER is build/signoff/nitid_throw/spec of a whole sign-off run (or of
`signoff sim` at the four corners). A missing or unreadable run stops the
script with exit code 1, so no plot is ever drawn from part of a run.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
STEP = re.compile(r"^step\s+([-\d.]+)\s+dBm\s+gain\s+([-\d.]+)\s+dB")
FIGURE = re.compile(r"^([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(RuntimeError):
    pass


# ---- reading run folders ----

def corner_folder(run, bench, corner):
    folder = run / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def read_columns(path, count):
    """wrdata file: (scale, value) pairs for each of `count` vectors."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise PlotError(f"{path} has {table.shape[1]} columns, {2 * count} expected")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_figures(folder):
    """Every 'name = number' printed in a run folder's logs."""
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_steps(folder):
    steps = []
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = STEP.match(line.strip())
            if match:
                steps.append((float(match.group(1)), float(match.group(2))))
    if len(steps) < 3:
        raise PlotError(f"no compression steps in {folder}")
    return sorted(set(steps))


# ---- plots ----

def small_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.0, 2.6 * rows + 0.6), dpi=100, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise PlotError(f"{path} is over 100 kB")


def tx_sweep(run, out):
    figure, (loss, isolation) = small_figure(2)
    for corner in CORNERS:
        frequency, (il, iso) = read_columns(corner_folder(run, "tx_sp", corner) / "tx_sweep.dat", 2)
        loss.plot(frequency / 1e9, il, color=COLOURS[corner], label=corner)
        isolation.plot(frequency / 1e9, iso, color=COLOURS[corner], label=corner)
    loss.set_ylabel("TX loss (dB)")
    isolation.set_ylabel("TX to BT isolation (dB)")
    isolation.set_xlabel("frequency (GHz)")
    for axis in (loss, isolation):
        axis.axvline(2.45, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    loss.legend(fontsize=7, ncol=4)
    save(figure, out / "tx_sweep.png")


def tx_compression(run, out):
    figure, (axis,) = small_figure()
    for corner in CORNERS:
        steps = read_steps(corner_folder(run, "tx_p1db", corner))
        power, gain = zip(*steps)
        axis.plot(power, gain, "o-", color=COLOURS[corner], label=corner, markersize=3)
    axis.set_xlabel("available input power at TX (dBm)")
    axis.set_ylabel("TX gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4)
    save(figure, out / "tx_compression.png")


def rx_sweep(run, out):
    figure, (gain, noise) = small_figure(2)
    for corner in CORNERS:
        frequency, (s21, _) = read_columns(rx_folder(run, corner) / "rx_sweep.dat", 2)
        inside = (frequency >= 1.5e9) & (frequency <= 3.5e9)
        gain.plot(frequency[inside] / 1e9, s21[inside], color=COLOURS[corner], label=corner)
        frequency, (nf,) = read_columns(corner_folder(run, "rx_nf", corner) / "nf_sweep.dat", 1)
        noise.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    gain.set_ylabel("RX gain (dB)")
    noise.set_ylabel("noise figure (dB)")
    noise.set_xlabel("frequency (GHz)")
    for axis in (gain, noise):
        axis.axvline(2.45, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    gain.legend(fontsize=7, ncol=4)
    save(figure, out / "rx_sweep.png")


def rx_folder(run, corner):
    """rx_sp runs once a temperature; the corner's own temperature is the plain folder or the first."""
    plain = run / "rx_sp" / corner
    if (plain / "rx_sweep.dat").is_file():
        return plain
    found = sorted((run / "rx_sp").glob(f"{corner}*/rx_sweep.dat"))
    if not found:
        raise PlotError(f"no rx_sp sweep at {corner}")
    return found[0].parent


def rollett(run, out):
    figure, (axis,) = small_figure()
    found = sorted((run / "rx_sp").glob("*/rx_sweep.dat"))
    if not found:
        raise PlotError("no rx_sp sweeps")
    for path in found:
        frequency, (_, k) = read_columns(path, 2)
        name = path.parent.name
        corner = next((c for c in CORNERS if name.startswith(c)), None)
        if corner is None:
            raise PlotError(f"unknown corner folder {name}")
        axis.loglog(frequency / 1e9, k, color=COLOURS[corner], linewidth=0.8, label=name)
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.set_ylim(0.5, None)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=3)
    save(figure, out / "rollett.png")


TREF_AMPLITUDE = 10 ** (-0.15 / 20)    # half the emf less the pads' loading of tref


def detector_rise(figures, side, amplitude):
    try:
        offset = figures[f"det_{side}_offset_mv"] * 1e-3
        gain = figures[f"det_{side}_gain_v_per_v"]
        curvature = figures[f"det_{side}_curvature_per_v"]
    except KeyError as missing:
        raise PlotError(f"the model run has no {missing}") from None
    return offset + gain * amplitude + curvature * amplitude**2


def detector(run, out):
    """RX step: detector difference against extra loss, model line and transistor points."""
    figure, (axis,) = small_figure()
    extra = np.linspace(-0.5, 3.5, 41)
    for corner in CORNERS:
        model = read_figures(corner_folder(run, "model", corner))
        cases = read_figures(corner_folder(run, "selftest_throws", corner))
        try:
            nominal = cases["rx_nominal_loss_db"]
            points = [(cases[f"rx_{case}_loss_db"] - nominal, cases[f"rx_{case}_det_diff_mv"])
                      for case in ("nominal", "source", "shunt")]
        except KeyError as missing:
            raise PlotError(f"selftest_throws at {corner} has no {missing}") from None
        line = 1e3 * (detector_rise(model, "a", 10 ** (-(nominal + extra) / 20))
                      - detector_rise(model, "b", TREF_AMPLITUDE))
        axis.plot(extra, line, color=COLOURS[corner], linewidth=0.8, label=f"{corner} model")
        axis.plot(*zip(*points), "o", color=COLOURS[corner], markersize=4)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("extra loss of the RX throw (dB)")
    axis.set_ylabel("detector difference A - B (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "detector.png")


PLOTS = (tx_sweep, tx_compression, rx_sweep, rollett, detector)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from one sign-off run")
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            plot(args.run, args.out)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
