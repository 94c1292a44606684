# ----------------------------------------------------------------------------
# test_selftest_mc.py  known-answer tests of the ANT stand-in source
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "selftest_mc.sp"
FREQ = 2.45e9
OMEGA = 2 * np.pi * FREQ
VDD = 3.3
RSER = 39.5
RSERRX = 38.3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# ---- stub blocks ---------------------------------------------------------------
# Linear stand-ins for the throws and the decision path. The tap is strongly
# reactive, so that a wrong sign of the source reactance moves the ANT level.
TAP_R = 20.0
TAP_C = 3e-12
THROW_R = {"tx": 12.0, "bt": 16.0}
PORT_C = 0.8e-12
ANT_L = 3.5e-9
ANT_R = 2e3
BYPASS_R = 60.0
MID_C = 1e-12
MID_R = 80.0
MID_L = 2e-9
RXO_C = 0.3e-12

STUBS = f"""
.subckt sp3t ant tx bt tx_en tx_enb bt_en bt_enb vdd vss
btx tx ant i = v(tx, ant) * v(tx_en) / ({VDD} * {THROW_R["tx"]})
bbt bt ant i = v(bt, ant) * v(bt_en) / ({VDD} * {THROW_R["bt"]})
ctx tx vss {PORT_C}
cbt bt vss {PORT_C}
lant ant vss {ANT_L}
rant_loss ant vss {ANT_R}
.ends
.subckt rx_chain ant rxo rx_en rx_enb lna_en byp bypb vb vcas vdd vss
bbyp rxo mid i = v(rxo, mid) * v(byp) / ({VDD} * {BYPASS_R})
cmid mid vss {MID_C}
rmid mid vss {MID_R}
lmid mid ant {MID_L}
crxo rxo vss {RXO_C}
.ends
.subckt bias_cgm lna_en det_en vdd vss vb vcas ibias
rvb vb vss 1k
rvcas vcas vss 1k
ribias ibias vss 1k
.ends
.subckt cmp_sa inp inn clk q vddd vss
rgp gp vss 1k
rgn gn vss 1k
rprep prep vss 1k
rprem prem vss 1k
rq q vss 1k
.ends
.subckt selftest ant tref ps0 ps1 ps2 det_en ibias strobe cmp vdd vddd vss
rtap ant tap {TAP_R}
ctap tap vss {TAP_C}
rpeaka peaka vss 1k
rpeakb peakb vss 1k
rbias bias vss 1k
xcmp peaka peakb strobe cmp vddd vss cmp_sa
.ends
"""


def run_deck(tmp_path, stubs=STUBS, deck_text=None):
    """The bench with stub blocks, at a tolerance that leaves the stand-in's own error."""
    lines = (deck_text or DECK.read_text()).replace("reltol=1e-3", "reltol=1e-5").splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    deck = "\n".join([lines[0], ".param vdd=3.3", ".param vddd=1.2", stubs, *body]) + "\n"
    path = tmp_path / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figures(text):
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            pass
    return found


# ---- known answer --------------------------------------------------------------

def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def expected(throw, zgen):
    """ANT source (open-circuit voltage for 1 V of emf, impedance) and level of the stubs."""
    zc = lambda c: 1 / (1j * OMEGA * c)
    zl = lambda l: 1j * OMEGA * l
    port = parallel(zc(PORT_C), 50.0)
    ant_shunt = parallel(zl(ANT_L), ANT_R)
    rx_off = zl(MID_L) + parallel(zc(MID_C), MID_R)
    if throw in ("tx", "bt"):
        # active pin: source behind zgen, port capacitance; the other throw is off
        pin = parallel(zgen, zc(PORT_C))
        voc_pin = zc(PORT_C) / (zgen + zc(PORT_C))
        ant = parallel(ant_shunt, rx_off)
        zsrc = parallel(pin + THROW_R[throw], ant)
        voc = voc_pin * ant / (pin + THROW_R[throw] + ant)
    else:
        pin = parallel(zgen, zc(RXO_C))
        voc_pin = zc(RXO_C) / (zgen + zc(RXO_C))
        mid_shunt = parallel(zc(MID_C), MID_R)
        mid_src = parallel(pin + BYPASS_R, mid_shunt)
        voc_mid = voc_pin * mid_shunt / (pin + BYPASS_R + mid_shunt)
        zsrc = parallel(mid_src + zl(MID_L), ant_shunt)
        voc = voc_mid * ant_shunt / (mid_src + zl(MID_L) + ant_shunt)
    load = parallel(50.0, TAP_R + zc(TAP_C))
    vant = voc * load / (zsrc + load)
    return zsrc, -20 * np.log10(2 * abs(vant))


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    text = run_deck(tmp_path_factory.mktemp("stub"))
    return text, figures(text)


@pytest.mark.parametrize("throw,defect", [("tx", RSER), ("bt", RSER), ("rx", RSERRX)])
def test_levels_and_source_impedance(nominal_run, throw, defect):
    _, found = nominal_run
    for level, zgen in (("nominal", 50.0), ("lossy", 50.0 + defect)):
        zsrc, loss = expected(throw, zgen)
        assert found[f"{throw}_{level}_loss_db"] == pytest.approx(loss, abs=0.005)
        assert found[f"{throw}_{level}_ant_dbm"] == pytest.approx(10 - loss, abs=0.005)
        assert found[f"{throw}_{level}_zsrc_re_ohm"] == pytest.approx(zsrc.real, abs=0.05)
        assert found[f"{throw}_{level}_zsrc_im_ohm"] == pytest.approx(zsrc.imag, abs=0.05)
    extra = expected(throw, 50.0 + defect)[1] - expected(throw, 50.0)[1]
    assert found[f"{throw}_extra_loss_db"] == pytest.approx(extra, abs=0.005)


CASES = ("tx_nominal", "tx_lossy", "bt_nominal", "bt_lossy", "rx_nominal", "rx_lossy")


def test_standin_reproduces_the_ac_level(nominal_run):
    _, found = nominal_run
    gaps = [abs(found[f"{case}_ant_loss_db"] - found[f"{case}_loss_db"]) for case in CASES]
    assert max(gaps) < 0.03
    assert found["standin_error_db"] == pytest.approx(max(gaps), abs=1e-4)


def test_worst_margin_is_the_smallest(nominal_run):
    _, found = nominal_run
    margins = [0.15 - abs(found[f"{throw}_extra_loss_db"] - 3.15) for throw in ("tx", "bt", "rx")]
    assert len(set(np.round(margins, 3))) == 3
    assert found["extra_loss_margin_db"] == pytest.approx(min(margins), abs=1e-4)


def test_extra_loss_outside_the_band_counts(nominal_run):
    text, found = nominal_run
    outside = [throw for throw in ("tx", "bt", "rx") if not 3.0 <= found[f"{throw}_extra_loss_db"] <= 3.3]
    assert outside
    for throw in outside:
        assert f"miss: the {throw} lossy level is outside" in text
    assert found["errors"] >= len(outside)


def test_open_throw_gives_no_clean_result(tmp_path):
    stubs = STUBS.replace(f"btx tx ant i = v(tx, ant) * v(tx_en) / ({VDD} * {THROW_R['tx']})", "")
    text = run_deck(tmp_path, stubs)
    found = figures(text)
    assert found.get("errors", 1) != 0 or re.search(r"(?im)^\s*error", text)
