# ----------------------------------------------------------------------------
# test_fingers.py    merging of extracted transistor fingers
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_device():
    lines, count = fingers.merged((CASES / "fingers.spice").read_text())
    found = devices(lines)
    assert count == 2
    assert set(found) == {"X0", "X3", "X4"}
    assert "w=15u" in found["X0"] and "nf=3" in found["X0"]


def test_a_flipped_finger_adds_to_the_right_side():
    lines, _ = fingers.merged((CASES / "fingers.spice").read_text())
    merged = devices(lines)["X0"]
    assert "ad=2.475p" in merged and "as=3.925p" in merged
    assert "pd=15.99u" in merged and "ps=26.57u" in merged


def test_other_elements_are_kept():
    lines, _ = fingers.merged((CASES / "fingers.spice").read_text())
    assert "Cw0 a t 1f" in lines
    assert devices(lines)["X4"].endswith("l=9u")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(fingers.FingerError, match="no extracted netlist"):
        fingers.main([str(tmp_path / "none.spice")])


def test_garbled_parameter_fails():
    with pytest.raises(fingers.FingerError, match="unparsed"):
        fingers.merged("X0 a b t t sky130_fd_pr__pfet_01v8 w=5u l=0.15u broken\n")
