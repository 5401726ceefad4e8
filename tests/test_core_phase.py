# Ring core spacing measurement tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import core_phase  # noqa: E402

CASES = os.path.join(HERE, "cases")
F0 = 433e6
NODES = core_phase.NODES


def ring(time, freq, shifts=None, amplitude=0.22, middle=0.96):
    """Eight sine nodes 45 degrees apart; shifts delays a node by extra degrees."""
    shifts = shifts or {}
    nodes = {}
    for k, node in enumerate(NODES):
        phase = 2 * math.pi * (freq * time - (45 * k + shifts.get(node, 0.0)) / 360)
        nodes[node] = middle + amplitude * np.sin(phase)
    return nodes


def write_core(folder, time, nodes, vbus=0.48):
    columns = {"time": time, **nodes, "vdd": np.full_like(time, 1.2), "vbus": np.full_like(time, vbus)}
    names = list(columns)
    with open(os.path.join(folder, "core.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "core_phase.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            figures[name] = float(number)
    return result, figures


TIME = np.linspace(0, 80e-9, 40001)


def test_even_ring_has_no_error(tmp_path):
    print("eight nodes exactly 45 degrees apart at 433 MHz")
    write_core(tmp_path, TIME, ring(TIME, F0))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_mhz"] == pytest.approx(433.0, rel=1e-4)
    assert figures["swing_min_mv"] == pytest.approx(440.0, rel=1e-3)
    assert figures["err_max_deg"] < 0.01


def test_late_stage_shows_in_both_spacings(tmp_path):
    print("stage 2 (p2 and n2) 2 degrees late")
    write_core(tmp_path, TIME, ring(TIME, F0, {"p2": 2.0, "n2": 2.0}))
    _, figures = run(tmp_path)
    assert figures["err1_deg"] == pytest.approx(2.0, abs=0.02)
    assert figures["err2_deg"] == pytest.approx(-2.0, abs=0.02)
    assert figures["err5_deg"] == pytest.approx(2.0, abs=0.02)
    assert figures["err6_deg"] == pytest.approx(-2.0, abs=0.02)
    assert figures["err0_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["err_max_deg"] == pytest.approx(2.0, abs=0.02)


def test_one_node_late_moves_its_stage_by_half(tmp_path):
    print("p1 alone 2 degrees late: the differential crossing of stage 1 moves 1 degree")
    write_core(tmp_path, TIME, ring(TIME, F0, {"p1": 2.0}))
    _, figures = run(tmp_path)
    assert figures["err0_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["err1_deg"] == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_of_two_errors_in_either_order(tmp_path, order):
    print(f"stages 1 and 3 late by 1.5 and 0.5 degrees, {order}")
    big, small = (1.5, 0.5) if order == "larger first" else (0.5, 1.5)
    shifts = {"p1": big, "n1": big, "p3": -small, "n3": -small}
    write_core(tmp_path, TIME, ring(TIME, F0, shifts))
    _, figures = run(tmp_path)
    assert figures["err_max_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["err0_deg"] == pytest.approx(big, abs=0.02)
    assert figures["err2_deg"] == pytest.approx(-small, abs=0.02)


def test_reversed_ring_fails_the_row(tmp_path):
    print("nodes in reverse order: each 315 degrees after the one before")
    nodes = ring(TIME, F0)
    reversed_nodes = {node: nodes[NODES[(8 - k) % 8]] for k, node in enumerate(NODES)}
    write_core(tmp_path, TIME, reversed_nodes)
    _, figures = run(tmp_path)
    assert figures["err_max_deg"] > 200


def test_double_frequency_gives_no_figure(tmp_path):
    print("a ring at 866 MHz is not near 433 MHz")
    write_core(tmp_path, TIME, ring(TIME, 2 * F0))
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["f_mhz"] == pytest.approx(866.0, rel=1e-4)
    assert "err_max_deg" not in figures


def test_drifting_frequency_gives_no_figure(tmp_path):
    print("a ring whose period grows 2% over the run")
    time = TIME
    warped = time * (1 - 0.01 * time / time[-1])
    write_core(tmp_path, time, ring(warped, F0))
    _, figures = run(tmp_path)
    assert "f_mhz" not in figures
    assert "err_max_deg" not in figures


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "garbled.dat")) as source:
        (tmp_path / "core.dat").write_text(source.read())
    result, _ = run(tmp_path)
    assert result.returncode == 1


def test_missing_node_fails(tmp_path):
    nodes = ring(TIME, F0)
    del nodes["n3"]
    write_core(tmp_path, TIME, nodes)
    result, _ = run(tmp_path)
    assert result.returncode == 1
    assert "n3" in result.stderr


@pytest.mark.parametrize("amplitude, printed", [(0.22, True), (0.19, False), (0.25, False)])
def test_swing_far_from_the_replica_gives_no_figure(tmp_path, amplitude, printed):
    print(f"ring with a swing of {2 * amplitude:.2f} V against the 0.45 V that the replica holds")
    write_core(tmp_path, TIME, ring(TIME, F0, amplitude=amplitude))
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["swing_min_mv"] == pytest.approx(2000 * amplitude, rel=1e-3)
    assert ("err_max_deg" in figures) == printed


def test_least_swing_is_taken_over_every_node(tmp_path):
    print("n2 alone swings 40 mV less than the other nodes")
    nodes = ring(TIME, F0)
    nodes["n2"] = 0.96 + (nodes["n2"] - 0.96) * 0.4 / 0.44
    write_core(tmp_path, TIME, nodes)
    _, figures = run(tmp_path)
    assert figures["swing_min_mv"] == pytest.approx(400.0, rel=1e-3)
    assert "err_max_deg" not in figures
