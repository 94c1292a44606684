# ----------------------------------------------------------------------------
# test_merge_fingers.py   finger merging of extracted netlists
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

FINGER = "sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0"


def test_parallel_fingers_in_both_orientations_become_one():
    lines = [".subckt cell a b g w",
             f"X0 a g b w {FINGER}",
             f"X1 b g a w {FINGER}",
             f"X2 a g b w {FINGER}",
             "C0 a b 1f",
             ".ends"]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if "sg13_hv_nmos" in line]
    assert len(devices) == 1
    assert "w=30u" in devices[0] and "ng=3" in devices[0]
    assert "ad=5.7p" in devices[0] and "pd=31.14u" in devices[0]
    assert "pre_layout=0" in devices[0]
    assert "C0 a b 1f" in merged


def test_different_gates_or_lengths_stay_apart():
    lines = [f"X0 a g1 b w {FINGER}",
             f"X1 a g2 b w {FINGER}",
             f"X2 a g1 b w {FINGER.replace('l=0.45u', 'l=0.9u')}"]
    assert len(merge_fingers.merge(lines)) == 3


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b w sg13_hv_nmos w=10u"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b w sg13_hv_nmos w=ten l=0.45u"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))


def test_small_capacitors_fold_to_ground_halves():
    lines = [".subckt cell a b vss",
             "C0 a b 0.4f",
             "C1 a vss 0.2f",
             "C2 a b 5f",
             ".ends"]
    folded = merge_fingers.fold_small_capacitors(lines, "vss")
    assert "C2 a b 5f" in folded
    assert not any(line.startswith(("C0", "C1")) for line in folded)
    extra = {line.split()[1]: line.split()[3] for line in folded if line.startswith("Cfold")}
    assert extra == {"a": "0.4f", "b": "0.2f"}
    assert folded[-1] == ".ends"


def test_resistor_rows_join_and_their_inner_caps_move():
    lines = [".subckt cell a b vss",
             "X1 a n1 vss rsil l=10u w=0.5u",
             "X2 n1 n2 vss rsil l=10u w=0.5u",
             "X3 n2 b vss rsil l=20u w=0.5u",
             "C1 n1 vss 2f",
             "C2 n2 vss 3f",
             ".ends"]
    merged = merge_fingers.merge_resistor_rows(lines, {"a", "b", "vss"})
    resistors = [line for line in merged if "rsil" in line]
    assert resistors == ["X1 a b vss rsil l=40u w=0.5u"]
    assert "C1 a vss 2f" in merged and "C2 b vss 3f" in merged
