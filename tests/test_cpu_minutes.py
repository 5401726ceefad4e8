# Bench timing tests

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cpu_minutes  # noqa: E402


def make_run(folder, start, seconds):
    os.makedirs(folder)
    for name, when in (("run.log.cmd", start), ("run.sp", start), ("run.log", start + seconds - 1),
                       ("post.log", start + seconds)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (when, when))


def test_minutes_add_up_over_corners_and_samples(tmp_path):
    print("two runs of 90 and 150 s make 4 minutes; one of 30 s makes 0.5")
    spec = tmp_path / "spec"
    make_run(spec / "phase" / "tt", 1000, 90)
    make_run(spec / "phase" / "tt" / "sample1", 2000, 150)
    make_run(spec / "replica" / "ss_hot", 3000, 30)
    table = cpu_minutes.bench_minutes(str(spec))
    assert table["phase"] == (pytest.approx(4.0), 2)
    assert table["replica"] == (pytest.approx(0.5), 1)


def test_a_command_bench_counts_from_its_command_file(tmp_path):
    print("a command bench of 120 s makes 2 minutes")
    folder = tmp_path / "spec" / "bias_noise" / "tt"
    os.makedirs(folder)
    for name, when in (("command.log.cmd", 5000), ("noise.sp", 5060), ("command.log", 5120)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))
    table = cpu_minutes.bench_minutes(str(tmp_path / "spec"))
    assert table["bias_noise"] == (pytest.approx(2.0), 1)


def test_a_run_without_its_start_file_fails(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "swing" / "tt", 1000, 60)
    os.remove(spec / "swing" / "tt" / "run.log.cmd")
    with pytest.raises(cpu_minutes.TimingError, match="no run.log.cmd"):
        cpu_minutes.bench_minutes(str(spec))


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_minutes.TimingError, match="missing"):
        cpu_minutes.bench_minutes(str(tmp_path / "none"))
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_minutes.TimingError, match="no benches"):
        cpu_minutes.bench_minutes(str(tmp_path / "spec"))
