# ----------------------------------------------------------------------------
# test_probes.py   a misnamed probe fails its testbench
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from rf import probes

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(name, folder):
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", str(CASES / f"{name}.sp")], cwd=folder,
                       stdout=handle, stderr=subprocess.STDOUT, check=True, timeout=120)
    return log


def test_named_probes_pass(tmp_path):
    log = run_deck("probe_named", tmp_path)
    assert "peak_v =" in log.read_text()
    assert probes.missing_probes(log.read_text()) == []
    assert probes.main(["--log", str(log)]) == 0


def test_misnamed_probe_fails(tmp_path):
    # ngspice still prints a figure here, from the vector's old value
    log = run_deck("probe_misnamed", tmp_path)
    assert "peak_v =" in log.read_text()
    assert "x1.midd" in probes.missing_probes(log.read_text())
    assert probes.main(["--log", str(log)]) == 1


def test_unreadable_log_fails(tmp_path):
    assert probes.main(["--log", str(tmp_path / "absent.log")]) == 1
