# ----------------------------------------------------------------------------
# test_substrate_ties.py   every part of N+Activ in PWell near a substrate tie
# ----------------------------------------------------------------------------
# The kit's rule LU.b (latch-up): the space from any portion of N+Activ
# inside PWell to a pSD-PWell tie is at most 20 um. The kit's KLayout deck
# flags only an N+Activ shape that no grown tie touches at all, so a long
# device whose far end lies beyond 20 um passes that deck. Here each drawn
# block's N+Activ must lie wholly inside its ties grown by a 20 um disc.
import math
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sw_throw", "lna_core", "refpads", "pkdet_pair", "cmp_sa")
REACH_UM = 20.0
DISC_SIDES = 64          # inscribed polygon: at most 0.025 um short of the disc

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def far_from_ties(gds):
    """N+Activ in PWell farther than REACH_UM from every substrate tie."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))

    activ = region(ACTIV)
    chip = kdb.Region(top.bbox())
    pwell = chip - region(PWELL_BLOCK) - region(NWELL)
    psd = region(PSD)
    n_activ = (activ - (psd + region(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    radius = REACH_UM / layout.dbu
    disc = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * i / DISC_SIDES)),
                                  round(radius * math.sin(2 * math.pi * i / DISC_SIDES)))
                        for i in range(DISC_SIDES)])
    if n_activ.is_empty() or ties.is_empty():
        raise ValueError(f"{gds}: no N+Activ or no substrate tie in PWell, so nothing can be judged")
    return n_activ - ties.minkowski_sum(disc), layout.dbu


def places(residue, dbu):
    return [f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})"
            for box in (polygon.bbox() for polygon in residue.each())]


@pytest.mark.parametrize("cell", CELLS)
def test_every_part_of_n_activ_is_near_a_tie(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout"
    residue, dbu = far_from_ties(gds)
    assert residue.is_empty(), f"{cell}: N+Activ beyond {REACH_UM} um of a tie at {places(residue, dbu)}"


def test_a_far_device_end_is_caught(tmp_path):
    """A 30 um device with its tie at one end: its other end is caught."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("far")
    activ = layout.layer(*ACTIV)
    top.shapes(activ).insert(kdb.DBox(0, 0, 5, 30))             # N+Activ
    top.shapes(activ).insert(kdb.DBox(0, -1.5, 5, -1))          # tie
    top.shapes(layout.layer(*PSD)).insert(kdb.DBox(-0.03, -1.53, 5.03, -0.97))
    gds = tmp_path / "far.gds"
    layout.write(str(gds))
    residue, dbu = far_from_ties(gds)
    assert not residue.is_empty()
    box = residue.bbox()
    assert box.bottom * dbu == pytest.approx(19.0, abs=0.05) and box.top * dbu == pytest.approx(30.0)


def test_a_layout_without_ties_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 5, 30))
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(ValueError):
        far_from_ties(gds)


def test_a_tie_beside_the_device_passes(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("near")
    activ = layout.layer(*ACTIV)
    top.shapes(activ).insert(kdb.DBox(0, 0, 5, 30))
    top.shapes(activ).insert(kdb.DBox(6, 0, 6.5, 30))
    top.shapes(layout.layer(*PSD)).insert(kdb.DBox(5.97, -0.03, 6.53, 30.03))
    gds = tmp_path / "near.gds"
    layout.write(str(gds))
    residue, _ = far_from_ties(gds)
    assert residue.is_empty()
