# ----------------------------------------------------------------------------
# test_drawn_segments.py   drawn rsil segments against the schematic's
# ----------------------------------------------------------------------------
# Every rsil instance carries its own contact heads, while LVS sums the
# lengths of resistors in series. These cells must therefore be drawn with
# exactly the segments that their schematics hold.
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lna_core", "refpads", "pkdet_pair", "cmp_sa")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}
GRID_UM = 0.005


def length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text.lower())
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def segments(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0][0] in "Xx" and fields[4] == "rsil":
            params = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
            found.append((round(length_um(params["w"]), 3), round(length_um(params["l"]), 3)))
    return sorted(found)


@pytest.mark.parametrize("cell", CELLS)
def test_layout_holds_the_schematic_segments(cell):
    schematic = segments(ROOT / "build" / "xschem" / f"{cell}.spice")
    drawn = segments(ROOT / "build" / "extracted" / f"{cell}.spice")
    assert schematic, f"{cell}: no rsil in the schematic"
    assert same_segments(drawn, schematic)


# Listed miss: the throw's bias resistors are drawn as 168 folded rows
# against 22 resistors in its schematic, and its merged extraction joins the
# rows again, so about 2.6 % of head resistance on each 363 um bias resistor
# is simulated nowhere. These resistors carry no RF current.
@pytest.mark.xfail(strict=True, reason="sw_throw draws its bias resistors as rows")
def test_throw_holds_the_schematic_segments():
    schematic = segments(ROOT / "build" / "xschem" / "sw_throw.spice")
    drawn = segments(ROOT / "build" / "extracted" / "sw_throw.spice")
    assert same_segments(drawn, schematic)


def same_segments(drawn, schematic):
    """Equal counts and sizes, a drawn length within one grid step."""
    return len(drawn) == len(schematic) and all(
        width == width_s and abs(length - length_s) <= GRID_UM * 1.01
        for (width, length), (width_s, length_s) in zip(drawn, schematic))


def test_a_joined_segment_is_caught(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b vss\n"
                       "X0 a m vss rsil l=40u w=0.5u\n"
                       "X1 m b vss rsil l=40u w=0.5u\n"
                       ".ends\n")
    joined = tmp_path / "joined.spice"
    joined.write_text(".subckt cell a b vss\nX0 a b vss rsil l=80u w=0.5u\n.ends\n")
    assert not same_segments(segments(netlist), segments(joined))
