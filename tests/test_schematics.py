# Leaf schematics against their previous netlists

import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "schematics"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech"
SUPPLIES = {"vdd", "vss"}

# Nets that may carry labels besides the ports, because a wire would cross the drawing or the model
# probes them by name
LONG_NETS = {
    "cesro_outbuf": set(),
    "cesro_tune": {"range_b", "en_b", "load_p", "load_n"},
    "cesro_delay": {"tail"},
    "cesro_replica": {"mirror", "low", "rbus"},
    "cesro_d2c": {"enb", "off", "settle", "settle_b"},
    "cesro_bias": {"iref_gate", "pgate", "range_b", "plate_b", "vbtail_raw"},
    "cesro_ctrl": {"en_n", "en_buf", "en_d_b", "switch_d6"},
}
CELL_NAMES = sorted(LONG_NETS)

# At most this many labels on one signal net, so a label on every pin cannot come back
LABELS_PER_NET = 8


def restore_subckt(text):
    return re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.MULTILINE)


def subckt_line(text, cell):
    for line in text.splitlines():
        if line.split()[:2] == [".subckt", cell]:
            return line.split()[2:]
    raise AssertionError(f"no .subckt line for {cell}")


def devices(text):
    found = Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        models = [field for field in fields[1:] if field.startswith(("sg13_", "rppd", "rhigh", "cap_cmim"))]
        assert len(models) == 1, f"cannot read {line!r}"
        found[(models[0],) + tuple(sorted(field for field in fields if "=" in field))] += 1
    return found


def netlist(cell, folder):
    home = Path(os.environ.get("HOME", folder))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(TECH / "xschem" / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(CELLS / f"{cell}.sch")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    path = folder / f"{cell}.spice"
    assert result.returncode == 0 and path.is_file() and path.stat().st_size, \
        f"xschem wrote no netlist for {cell}:\n{result.stdout}{result.stderr}"
    return path.read_text()


def schematic_labels(cell):
    text = (CELLS / f"{cell}.sch").read_text()
    labels = re.findall(r"^C \{lab_(?:pin|wire)\.sym\} \S+ \S+ \S+ \S+ \{[^}]*\blab=(\S+?)\}", text, flags=re.MULTILINE)
    ports = re.findall(r"^C \{(?:i|o|io)pin\.sym\} \S+ \S+ \S+ \S+ \{[^}]*\blab=(\S+?)\}", text, flags=re.MULTILINE)
    wires = len(re.findall(r"^N ", text, flags=re.MULTILINE))
    instances = len(re.findall(r"^C \{sg13g2_pr/", text, flags=re.MULTILINE))
    return labels, set(ports), wires, instances


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_netlist_equals_previous_circuit(tmp_path, cell):
    reference = CASES / f"{cell}.spice"
    assert reference.is_file(), f"missing previous netlist {reference}"
    old = reference.read_text()
    assert old.startswith(f"* {cell} ") and "commit" in old.splitlines()[0], f"{reference} has no header line"

    # Netlist the drawing
    print(f"netlist {cell}")
    new = netlist(cell, tmp_path)
    old, new = restore_subckt(old), restore_subckt(new)
    assert subckt_line(new, cell) == subckt_line(old, cell), f"{cell}: port order differs"

    # Compare every device's parameters, which netgen's setup partly ignores
    print(f"compare device parameters of {cell}")
    multipliers = {field for line in new.splitlines() if line.startswith("X") for field in line.split()
                   if field.startswith("m=")}
    assert multipliers == {"m=1"}, f"{cell}: multipliers {multipliers}"
    assert devices(new) == devices(old), f"{cell}: device sizes differ"

    # Compare the circuits with netgen
    print(f"netgen {cell}")
    (tmp_path / "drawn.spice").write_text(new)
    (tmp_path / "previous.spice").write_text(old)
    setup = TECH / "netgen" / "ihp-sg13g2_setup.tcl"
    assert setup.is_file(), f"missing {setup}"
    result = subprocess.run(["netgen", "-batch", "lvs", f"drawn.spice {cell}", f"previous.spice {cell}", str(setup),
                             "compare.out"], capture_output=True, text=True, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"netgen failed on {cell}:\n{log}"
    assert (tmp_path / "compare.out").is_file(), f"netgen wrote no report for {cell}:\n{log}"
    assert "Circuits match uniquely." in log, f"{cell} does not match its previous netlist:\n{log[-3000:]}"
    assert "Property errors" not in log, f"{cell} has property errors:\n{log[-3000:]}"
    print(f"{cell}: match")


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_schematic_is_wired(cell):
    print(f"count wires and labels of {cell}")
    labels, ports, wires, instances = schematic_labels(cell)
    assert instances, f"{cell}: no devices"
    assert wires >= instances, f"{cell}: {wires} wires for {instances} devices"

    # Label only ports and the listed long nets
    stray = sorted(set(labels) - ports - LONG_NETS[cell])
    assert not stray, f"{cell}: labels on {stray}"
    crowded = {net: count for net, count in Counter(labels).items() if net not in SUPPLIES and count > LABELS_PER_NET}
    assert not crowded, f"{cell}: too many labels {crowded}"


GRID = ["v {xschem version=3.4.8RC file_version=1.3}",
        "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1}",
        "C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}",
        "C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}",
        "C {ipin.sym} -500 0 0 0 {name=p1 lab=a}"]


@pytest.mark.parametrize("wires, message", [([], "wires for"), (["N -500 0 -20 0 {lab=a}"], "labels on")])
def test_label_check_catches_a_grid(tmp_path, monkeypatch, wires, message):
    print(f"a grid of labelled pins with {len(wires)} wires must fail")
    (tmp_path / "grid.sch").write_text("\n".join(GRID + wires) + "\n")
    monkeypatch.setattr(sys.modules[__name__], "CELLS", tmp_path)
    monkeypatch.setitem(LONG_NETS, "grid", set())
    with pytest.raises(AssertionError, match=message):
        test_schematic_is_wired("grid")


def planted(tmp_path, monkeypatch, old, new):
    cases, run = tmp_path / "cases", tmp_path / "run"
    cases.mkdir()
    run.mkdir()
    text = (CASES / "cesro_outbuf.spice").read_text()
    assert old in text
    (cases / "cesro_outbuf.spice").write_text(text.replace(old, new))
    monkeypatch.setattr(sys.modules[__name__], "CASES", cases)
    return run


def test_missing_previous_netlist_fails(tmp_path, monkeypatch):
    print("a missing previous netlist must fail")
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(AssertionError, match="missing previous netlist"):
        test_netlist_equals_previous_circuit(tmp_path, "cesro_outbuf")


def test_changed_size_fails(tmp_path, monkeypatch):
    print("a previous netlist with one finger count changed must fail")
    run = planted(tmp_path, monkeypatch, "w=6u l=0.13u ng=2", "w=6u l=0.13u ng=1")
    with pytest.raises(AssertionError, match="device sizes differ"):
        test_netlist_equals_previous_circuit(run, "cesro_outbuf")


def test_swapped_net_fails(tmp_path, monkeypatch):
    print("a previous netlist with drain and gate swapped must fail in netgen")
    run = planted(tmp_path, monkeypatch, "XM4 y mid vss", "XM4 mid y vss")
    with pytest.raises(AssertionError, match="does not match"):
        test_netlist_equals_previous_circuit(run, "cesro_outbuf")


def test_garbled_previous_netlist_fails(tmp_path, monkeypatch):
    print("a previous netlist without its subcircuit must fail")
    run = planted(tmp_path, monkeypatch, "**.subckt cesro_outbuf", "**.subcircuit cesro_outbuf")
    with pytest.raises(AssertionError):
        test_netlist_equals_previous_circuit(run, "cesro_outbuf")
