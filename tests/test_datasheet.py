# Datasheet figure reader tests

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402


def write_run(path, frequency, supply, stop=100e-9):
    time = np.arange(0, stop, 10e-12)
    p0 = 0.9 + 0.2 * np.sin(2 * math.pi * frequency * time)
    with open(path, "w") as handle:
        handle.write("time p0 supply\n")
        for row in zip(time, p0, np.full_like(time, supply)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# Supply pushing

@pytest.mark.parametrize("low, high, slope", [(430e6, 436e6, 50.0), (436e6, 430e6, -50.0)])
def test_pushing_of_known_runs(tmp_path, capsys, low, high, slope):
    print("6 MHz over 0.12 V is 50 MHz/V, with its sign")
    write_run(tmp_path / "pushing_0.dat", low, 1.14)
    write_run(tmp_path / "pushing_1.dat", high, 1.26)
    datasheet.pushing(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["pushing_mhz_v"] == pytest.approx(slope, rel=1e-3)
    assert found["f_0_mhz"] == pytest.approx(low / 1e6, rel=1e-4)


def test_pushing_refuses_a_supply_that_did_not_move(tmp_path):
    print("a run left at 1.2 V, as a failed alterparam would leave it, is refused")
    write_run(tmp_path / "pushing_0.dat", 430e6, 1.2)
    write_run(tmp_path / "pushing_1.dat", 436e6, 1.26)
    with pytest.raises(measure.MeasureError, match="supply"):
        datasheet.pushing(str(tmp_path))


def test_pushing_needs_both_runs(tmp_path):
    write_run(tmp_path / "pushing_0.dat", 430e6, 1.14)
    with pytest.raises(measure.MeasureError, match="missing"):
        datasheet.pushing(str(tmp_path))


def test_pushing_needs_a_settled_ring(tmp_path):
    print("a ring whose frequency still sweeps gives no pushing figure")
    time = np.arange(0, 100e-9, 10e-12)
    p0 = 0.9 + 0.2 * np.sin(2 * math.pi * 400e6 * time * (1 + time / 100e-9))
    for index, supply in enumerate((1.14, 1.26)):
        with open(tmp_path / f"pushing_{index}.dat", "w") as handle:
            handle.write("time p0 supply\n")
            handle.writelines(f"{t:.9e} {v:.9e} {supply}\n" for t, v in zip(time, p0))
    with pytest.raises(measure.MeasureError, match="no settled frequency"):
        datasheet.pushing(str(tmp_path))


# Tune port current

@pytest.mark.parametrize("rows, largest", [
    ("-0.4 2.5e-11 1.2e-10\n0 6.5e-11 6.5e-11\n0.4 1.2e-10 2.5e-11\n", 0.12),
    ("-0.4 1.2e-10 2.5e-11\n0 6.5e-11 6.5e-11\n0.4 -3e-10 1.2e-10\n", 0.3)])
def test_tune_current_of_known_rows(tmp_path, capsys, rows, largest):
    print("currents in nA at each tune point and the largest magnitude, wherever it lies")
    (tmp_path / "tune_current.txt").write_text(rows)
    datasheet.tune_current(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["i_max_na"] == pytest.approx(largest)
    assert found["i_p_1_na"] == pytest.approx(0.065)


def test_tune_current_refuses_a_wrong_tune_point(tmp_path):
    print("a point at 0 V where -0.4 V was asked for is refused")
    (tmp_path / "tune_current.txt").write_text("0 2.5e-11 1.2e-10\n0 6.5e-11 6.5e-11\n0.4 1.2e-10 2.5e-11\n")
    with pytest.raises(measure.MeasureError, match="expected -0.4"):
        datasheet.tune_current(str(tmp_path))


@pytest.mark.parametrize("text, message", [(None, "missing"), ("-0.4 2.5e-11 1.2e-10\n0 6.5e-11 6.5e-11\n", "2 tune"),
                                           ("-0.4 2.5e-11 x\n0 1 1\n0.4 1 1\n", "unparsed"),
                                           ("-0.4 2.5e-11\n0 1 1\n0.4 1 1\n", "two currents")])
def test_missing_or_garbled_tune_current_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "tune_current.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        datasheet.tune_current(str(tmp_path))
