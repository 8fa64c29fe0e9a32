# ----------------------------------------------------------------------------
# test_spicerun.py    bench runner and supply choice
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import push  # noqa: E402
import spicerun  # noqa: E402

RC_DECK = """* rc test
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
wrdata out.txt v(out)
quit
.endc
.end
"""


def test_supplies_stay_inside_the_range():
    assert push.supplies(1.8) == (1.75, 1.85)
    assert push.supplies(1.71) == (1.71, 1.81)
    assert push.supplies(1.89) == (1.79, 1.89)


def test_pins_follow_the_codes():
    text = spicerun.pins(5, tail=(1, 0, 0))
    assert "v_band0 band0_src 0 {1*supply}" in text
    assert "v_band1 band1_src 0 {0*supply}" in text
    assert "v_band2 band2_src 0 {1*supply}" in text
    assert "v_tail2 tail2_src 0 {1*supply}" in text
    assert "v_tail0 tail0_src 0 {0*supply}" in text


def test_corner_needs_signoff():
    with pytest.raises(spicerun.RunError):
        spicerun.Corner({})


def test_clean_run_passes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    spicerun.run_one(deck, ["out.txt"])


def test_missing_output_fails(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    with pytest.raises(spicerun.RunError, match="wrote no"):
        spicerun.run_one(deck, ["absent.txt"])


def test_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(RC_DECK.replace("c1 out 0 1p", "x1 out 0 no_such_cell"))
    with pytest.raises(spicerun.RunError):
        spicerun.run_one(deck, ["out.txt"])


def test_fallback_in_a_log_fails():
    assert spicerun.FAILURES.search("Note: Transient op started")
    assert not spicerun.FAILURES.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")


def test_missing_schematic_leaf_fails():
    with pytest.raises(spicerun.RunError, match="no schematic netlist"):
        spicerun.schematic_leaves(["lcvco_nosuchleaf"])


def test_schematic_leaf_is_included(tmp_path, monkeypatch):
    netlist = tmp_path / "build" / "xschem" / "lcvco_tail.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt lcvco_tail a b\n.ends\n")
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    assert spicerun.schematic_leaves(["lcvco_tail"]) == [f'.include "{netlist}"']
