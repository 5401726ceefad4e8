# Mismatch group tests

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import mismatch  # noqa: E402

CELL = """** sch_path: cells/cesro_delay.sch
**.subckt cesro_delay inp inn outp outn vbp bus vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=48u l=0.25u ng=8 m=1
XM3 outp vbp vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XR1 vdd outp vss rppd w=1u l=21.78u m=1 b=0
XM9 vss outp vss vss sg13_lv_nmos w=8.2u l=2u ng=4 m=1
XMF0 tail bus vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
**.ends
.end
"""


def test_delay_cell_devices_fall_into_their_groups():
    print("pair, loads, node and tails by kind and gate")
    text = mismatch.restore(CELL)
    groups = {name: mismatch.group_of("cesro_delay", name, nodes, model)
              for _, name, nodes, model in mismatch.device_lines(text)}
    assert groups == {"XM1": "pair", "XM3": "loads", "XR1": "loads", "XM9": "node", "XMF0": "tails"}


def test_only_the_group_keeps_its_mismatch():
    text = mismatch.with_group("cesro_delay", mismatch.restore(CELL), "pair")
    lines = {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}
    assert "mm_ok=0" not in lines["XM1"]
    assert all("mm_ok=0" in line for name, line in lines.items() if name != "XM1")


def test_whole_and_none_groups():
    text = mismatch.restore(CELL)
    assert "mm_ok=0" not in mismatch.with_group("cesro_delay", text, "all")
    assert mismatch.with_group("cesro_delay", text, "none").count("mm_ok=0") == 5


def test_restore_opens_the_subcircuit():
    text = mismatch.restore(CELL)
    assert ".subckt cesro_delay" in text and ".ends" in text
    assert "\n.end\n" not in text


def test_unknown_device_stops_the_run():
    with pytest.raises(mismatch.RunError, match="not one of the kit"):
        mismatch.device_lines("XQ1 a b c npn13G2 le=1u\n")


def test_unknown_cell_stops_the_run():
    with pytest.raises(mismatch.RunError, match="without a mismatch group"):
        mismatch.group_of("cesro_new", "XM1", ["a", "b", "c", "d"], "sg13_lv_nmos")


def test_every_built_device_has_a_group():
    print("every device of the built leaf cells belongs to one group")
    assert mismatch.CELLS.is_dir(), "no netlists built; run make netlists"
    counts = mismatch.census(mismatch.leaf_netlists())
    assert counts["pair"] == 2 and counts["converter"] > 0 and counts["buffer"] > 0
