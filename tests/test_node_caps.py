# Ring node capacitance tests

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import node_caps  # noqa: E402

CASES = os.path.join(HERE, "cases")
HEADER = ".subckt core p0 p1 n0 n1 vdd vss\n"


def netlist(tmp_path, body, header=HEADER):
    path = tmp_path / "extracted.spice"
    path.write_text("* test netlist\n" + header + body + ".ends\n")
    return str(path)


def test_sums_every_capacitor_on_a_node(tmp_path):
    print("ground, supply and coupling capacitors add up on each node")
    path = netlist(tmp_path, "C0 p0 vss 10f\nC1 p0 vdd 2e-15\nC2 p0 n0 3f\nC3 n0 vss 9f\n"
                             "C4 p1 vss 12f\nC5 n1 vss 1.1e-14\nC6 n1 p1 1f\n")
    caps = node_caps.node_caps(path)
    assert list(caps) == ["p0", "p1", "n0", "n1"]
    assert caps["p0"] == pytest.approx(15e-15)
    assert caps["n0"] == pytest.approx(12e-15)
    assert caps["p1"] == pytest.approx(13e-15)
    assert caps["n1"] == pytest.approx(12e-15)


def test_continuation_lines_and_comments(tmp_path):
    path = netlist(tmp_path, "* a comment C9 p0 vss 1p\nC0 p0\n+ vss 10f\nC1 p1 vss 10f\nC2 n0 vss 10f\n"
                             "C3 n1 vss 10f\n")
    assert node_caps.node_caps(path)["p0"] == pytest.approx(10e-15)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_spread_of_unequal_nodes_in_either_order(tmp_path, order):
    print(f"one node 3% above the others, {order}")
    values = ["10f", "10.3f"] if order == "low first" else ["10.3f", "10f"]
    path = netlist(tmp_path, f"C0 p0 vss {values[0]}\nC1 p1 vss {values[1]}\nC2 n0 vss 10f\nC3 n1 vss 10f\n")
    assert node_caps.spread(node_caps.node_caps(path)) == pytest.approx(0.03)


def test_command_fails_beyond_two_percent(tmp_path):
    path = netlist(tmp_path, "C0 p0 vss 10f\nC1 p1 vss 10.3f\nC2 n0 vss 10f\nC3 n1 vss 10f\n")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "node_caps.py"), path],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "p1: 10.30 fF" in result.stdout


def test_command_passes_within_two_percent(tmp_path):
    path = netlist(tmp_path, "C0 p0 vss 10f\nC1 p1 vss 10.1f\nC2 n0 vss 10f\nC3 n1 vss 10f\n")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "layout", "node_caps.py"), path],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "spread: 1.00%" in result.stdout


def test_node_without_capacitance_fails(tmp_path):
    path = netlist(tmp_path, "C0 p0 vss 10f\nC1 p1 vss 10f\nC2 n0 vss 10f\n")
    with pytest.raises(node_caps.NetlistError, match="n1"):
        node_caps.node_caps(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(node_caps.NetlistError, match="missing"):
        node_caps.node_caps(str(tmp_path / "none.spice"))


def test_garbled_value_fails():
    with pytest.raises(node_caps.NetlistError, match="unparsed"):
        node_caps.node_caps(os.path.join(CASES, "bad_capacitor_value.spice"))
