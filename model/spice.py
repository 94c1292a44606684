# ----------------------------------------------------------------------------
# spice.py           ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|singular matrix|timestep too small|"
                     r"no convergence|aborted)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source}: no figure for {', '.join(missing)}")
    garbled = [name for name in names if not math.isfinite(figures[name])]
    if garbled:
        raise SimulationError(f"{source}: figure not finite: {', '.join(garbled)}")
    return {name: figures[name] for name in names}


def run(deck_path, names):
    """Run one deck in its own folder and return its named figures."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")

    # ngspice buffers its output but not its notes, so a note can land inside
    # a printed figure; the two streams go to separate files
    error_path = deck_path.with_suffix(".err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=errors)
    text = log_path.read_text(errors="replace")
    error_text = error_path.read_text(errors="replace")

    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit {result.returncode}, see {log_path}")
    failures = [line for line in (text + "\n" + error_text).splitlines() if FAILURE.search(line)]
    if failures:
        raise SimulationError(f"{deck_path.name}: {failures[0].strip()}")

    return require(parse_figures(text), names, deck_path.name)
