# Tune span tests

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import tune_span  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_sweep(path, current, unit=36e-6, points=tune_span.TUNE_POINTS):
    with open(path, "w") as handle:
        for code in (0, 1):
            for vtune in points:
                handle.write(f"{code} {vtune:g} {current(vtune) + code * unit:.9e}\n")


def linear(slope, centre=300e-6):
    return lambda vtune: centre + slope * vtune


def test_span_of_a_linear_stage(tmp_path):
    print("60 uA/V over 0.8 V against a 36 uA unit is 1.333 steps")
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6))
    figures = tune_span.span(tune_span.read_sweep(path))
    assert figures["span_ua"] == pytest.approx(48.0)
    assert figures["unit_ua"] == pytest.approx(36.0)
    assert figures["tune_span"] == pytest.approx(48 / 36)
    assert figures["slope_ua_v"] == pytest.approx(60.0)


def test_span_of_a_steering_stage(tmp_path):
    print("a tanh stage that saturates at 22 uA each way spans its full 44 uA")
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, lambda vtune: 300e-6 + 22e-6 * np.tanh(vtune / 0.08))
    figures = tune_span.span(tune_span.read_sweep(path))
    assert figures["span_ua"] == pytest.approx(44.0, rel=1e-3)
    assert figures["slope_ua_v"] == pytest.approx(22 * np.tanh(0.05 / 0.08) / 0.05, rel=1e-3)


def test_span_follows_a_doubled_unit(tmp_path):
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6), unit=72e-6)
    assert tune_span.span(tune_span.read_sweep(path))["tune_span"] == pytest.approx(24 / 36)


def test_reversed_tune_gives_a_negative_span(tmp_path):
    print("a tune stage wired the wrong way round spans less than nothing")
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(-60e-6))
    assert tune_span.span(tune_span.read_sweep(path))["tune_span"] == pytest.approx(-48 / 36)


def test_no_unit_fails(tmp_path):
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6), unit=0.0)
    with pytest.raises(tune_span.SpanError):
        tune_span.span(tune_span.read_sweep(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(tune_span.SpanError, match="missing"):
        tune_span.read_sweep(tmp_path / "tune_dc.txt")


def test_missing_point_fails(tmp_path):
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6), points=tune_span.TUNE_POINTS[:-1])
    with pytest.raises(tune_span.SpanError, match="no point"):
        tune_span.read_sweep(path)


def test_repeated_point_fails(tmp_path):
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6))
    with open(path, "a") as handle:
        handle.write("0 0.4 1e-4\n")
    with pytest.raises(tune_span.SpanError, match="twice"):
        tune_span.read_sweep(path)


@pytest.mark.parametrize("line", ["0 0.1 3.1e-4x", "0 0.1", "2 0.1 3e-4", "0 0.1 nan", "0 0.1 3e-4 5"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "tune_dc.txt"
    write_sweep(path, linear(60e-6))
    with open(path, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(tune_span.SpanError, match="unparsed"):
        tune_span.read_sweep(path)


def test_script_exits_non_zero_without_input(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "tune_span.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode != 0
    assert "tune_span" not in done.stdout


def test_script_prints_the_figure(tmp_path):
    write_sweep(tmp_path / "tune_dc.txt", linear(54e-6))
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "tune_span.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0
    assert "tune_span = 1.2\n" in done.stdout
