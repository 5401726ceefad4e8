# Mismatch spread tests

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import spread  # noqa: E402
from test_measure import F0, VDD, eight_outputs, write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_sample(folder, lags, freq=F0):
    folder.mkdir(parents=True)
    time = np.linspace(0, 40e-9, 40001)
    table = {"time": time, "vdd": np.full_like(time, VDD)}
    table.update(eight_outputs(time, freq, lags))
    write_table(folder / "phase.dat", table)


def write_group(base, name, samples, design="abc"):
    folder = base / name
    for seed, lags in enumerate(samples, start=1):
        write_sample(folder / f"seed{seed}", lags)
    (folder / "design").write_text(design + "\n")
    (folder / "commit").write_text("test\n")


# Offsets from spacing errors

def test_offsets_of_one_late_output():
    print("out2 one degree late: spacing 1 is +1, spacing 2 is -1")
    errors = [0, 1, -1, 0, 0, 0, 0, 0]
    expected = np.array([0, 0, 1, 0, 0, 0, 0, 0]) - 1 / 8
    assert spread.offsets(errors) == pytest.approx(expected)


def test_offsets_keep_their_sign_and_scale():
    errors = np.array([0, -2, 2, 0, 0, 0, 0, 0])
    assert spread.offsets(errors)[2] == pytest.approx(-2 + 2 / 8)


def test_split_of_a_stage_and_a_path():
    print("out1 and out5 late together is a stage delay; out1 alone is half stage, half path")
    stage, path = spread.split([0, 1, 0, 0, 0, 1, 0, 0])
    assert stage == pytest.approx([0, 1, 0, 0])
    assert path == pytest.approx([0, 0, 0, 0])
    stage, path = spread.split([0, 1, 0, 0, 0, 0, 0, 0])
    assert stage == pytest.approx([0, 0.5, 0, 0])
    assert path == pytest.approx([0, 0.5, 0, 0])
    stage, path = spread.split([0, 0, 0, 0, 0, 1, 0, 0])
    assert path == pytest.approx([0, -0.5, 0, 0])


# Sigmas

def test_sigma_of_known_samples():
    print("spacing 3 alternating +-1 over four samples has sigma 2/sqrt(3)")
    rows = np.zeros((4, 8))
    rows[:, 3] = [1, -1, 1, -1]
    rows[:, 4] = [-1, 1, -1, 1]
    figures = spread.statistics(rows)
    assert figures["spacing"][3] == pytest.approx(2 / np.sqrt(3))
    assert figures["spacing_worst_at"] in (3, 4)
    assert figures["spacing_rms"] == pytest.approx(np.sqrt(2 * (4 / 3) / 8))


def test_sigma_doubles_with_the_errors():
    rows = np.random.default_rng(1).normal(size=(6, 8))
    rows -= rows.mean(axis=1, keepdims=True)
    single, double = spread.statistics(rows), spread.statistics(2 * rows)
    for key in ("spacing_rms", "offset_rms", "stage_rms", "path_rms", "spacing_worst"):
        assert double[key] == pytest.approx(2 * single[key])


@pytest.mark.parametrize("first,second", [(0.5, 2.0), (2.0, 0.5)])
def test_worst_spacing_in_both_orders(first, second):
    print("the worst spacing sigma is found whichever spacing carries it")
    rows = np.zeros((4, 8))
    rows[:, 1] = np.array([1, -1, 1, -1]) * first
    rows[:, 5] = np.array([1, -1, 1, -1]) * second
    figures = spread.statistics(rows)
    assert figures["spacing_worst"] == pytest.approx(max(first, second) * 2 / np.sqrt(3))
    assert figures["spacing_worst_at"] == (1 if first > second else 5)


def test_one_sample_gives_no_sigma():
    with pytest.raises(spread.SpreadError):
        spread.statistics(np.zeros((1, 8)))


def test_root_sum_square():
    assert spread.rss([3.0, 4.0]) == pytest.approx(5.0)


# Reading runs

def test_sample_errors_follow_the_lags_and_their_sign(tmp_path):
    print("spacing errors of a written run with known lags")
    lags = [45.0, 46.0, 44.0, 45.0, 45.0, 45.5, 44.5, 45.0]
    write_sample(tmp_path / "seed1", lags)
    errors, f = spread.sample_errors(tmp_path / "seed1" / "phase.dat")
    assert f == pytest.approx(F0, rel=1e-4)
    assert errors == pytest.approx([lag - 45.0 for lag in lags], abs=0.03)


def test_report_compares_groups_with_the_whole(tmp_path):
    print("two groups of sigma 1 and 2 against a whole of sigma sqrt(5)")
    base = tmp_path / "runs"
    swing = np.array([1.0, -1.0, 1.0])

    def samples(size):
        rows = []
        for value in swing * size:
            rows.append([45.0 + value, 45.0 - value] + [45.0] * 6)
        return rows

    write_group(base, "pair", samples(0.5))
    write_group(base, "loads", samples(1.0))
    write_group(base, "all", samples(np.sqrt(1.25)))
    text = spread.report(base, ["pair", "loads"])
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    sigma = np.std(swing, ddof=1)
    assert float(rows["pair"][3]) == pytest.approx(0.5 * sigma * np.sqrt(2 / 8), abs=0.01)
    assert float(rows["loads"][3]) == pytest.approx(sigma * np.sqrt(2 / 8), abs=0.01)
    assert float(rows["rss"][1]) == pytest.approx(float(rows["all"][3]), abs=0.01)


def test_report_refuses_runs_of_different_netlists(tmp_path):
    base = tmp_path / "runs"
    write_group(base, "pair", [[45.0] * 8] * 2, design="one")
    write_group(base, "all", [[45.0] * 8] * 2, design="two")
    with pytest.raises(spread.SpreadError, match="different netlists"):
        spread.report(base, ["pair"])


def test_missing_run_fails(tmp_path):
    base = tmp_path / "runs"
    write_group(base, "pair", [[45.0] * 8] * 2)
    (base / "pair" / "seed3").mkdir()
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.report(base, ["pair"])


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "seed1"
    folder.mkdir()
    (folder / "phase.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    with pytest.raises(spread.SpreadError):
        spread.sample_errors(folder / "phase.dat")


def test_stopped_ring_fails(tmp_path):
    folder = tmp_path / "seed1"
    folder.mkdir()
    time = np.linspace(0, 60e-9, 1001)
    table = {"time": time, "vdd": np.full_like(time, VDD)}
    table.update({f"out{k}": np.zeros_like(time) for k in range(8)})
    write_table(folder / "phase.dat", table)
    with pytest.raises(spread.SpreadError, match="no settled frequency"):
        spread.sample_errors(folder / "phase.dat")
