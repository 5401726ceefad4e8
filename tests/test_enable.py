# Short en-low pulse tests

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import enable  # noqa: E402
import measure  # noqa: E402
from test_measure import F0, VDD, eight_outputs, write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")
SECOND_RISE = 70e-9
DELAY = 35e-9


def pulse_record(early=None, lags=None):
    """en high at 10 ns, low from 60 to 70 ns; outputs held low until en_d, 35 ns after each rise."""
    time = np.linspace(0, 170e-9, 170001)
    en = VDD * (((time > 10e-9) & (time < 60e-9)) | (time > SECOND_RISE))
    en_d = VDD * (((time > 10e-9 + DELAY) & (time < 60e-9)) | (time > SECOND_RISE + DELAY))
    table = {"time": time, "en": en, "en_d": en_d, "vdd": np.full_like(time, VDD)}
    outputs = eight_outputs(time, F0, lags or [45.0] * 8)
    for k in range(8):
        running = en_d > 0
        if early == k:
            running = running | ((time > SECOND_RISE + 10e-9) & (time < SECOND_RISE + 20e-9))
        table[f"out{k}"] = np.where(running, outputs[f"out{k}"], 0.0)
    return table


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_clean_pulse_passes(tmp_path, capsys):
    print("outputs low until en_d, 35 ns after the second rise, then in order")
    write_table(tmp_path / "en_pulse.dat", pulse_record())
    enable.bench_en_pulse(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert float(found["en_d_delay_ns"]) == pytest.approx(35.0, abs=0.05)
    assert found["outputs_held"] == "8"
    assert found["outputs_ok"] == "8"
    assert found["pulse_ok"] == "8"


@pytest.mark.parametrize("early,lags,held,ordered", [
    (3, None, 7, 8),
    (None, [45.0, 45.0, -45.0, 135.0, 45.0, 45.0, 45.0, 45.0], 8, 6),
])
def test_pulse_takes_the_worse_of_hold_and_order(tmp_path, capsys, early, lags, held, ordered):
    print(f"held {held} and ordered {ordered} give pulse_ok {min(held, ordered)}")
    write_table(tmp_path / "en_pulse.dat", pulse_record(early, lags))
    enable.bench_en_pulse(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["outputs_held"] == str(held)
    assert int(found["outputs_ok"]) <= ordered
    assert found["pulse_ok"] == str(min(held, int(found["outputs_ok"])))
    assert int(found["pulse_ok"]) < 8


def test_en_d_that_never_returns_fails(tmp_path):
    record = pulse_record()
    record["en_d"] = np.where(record["time"] < SECOND_RISE, record["en_d"], 0.0)
    write_table(tmp_path / "en_pulse.dat", record)
    with pytest.raises(measure.MeasureError, match="en_d never rises"):
        enable.bench_en_pulse(str(tmp_path))


def test_single_enable_fails(tmp_path):
    record = pulse_record()
    record["en"] = np.where(record["time"] > 10e-9, VDD, 0.0)
    write_table(tmp_path / "en_pulse.dat", record)
    with pytest.raises(measure.MeasureError, match="1 rising edges"):
        enable.bench_en_pulse(str(tmp_path))


@pytest.mark.parametrize("name", [None, "garbled.dat"])
def test_command_fails_on_missing_or_garbled_input(tmp_path, name):
    if name:
        (tmp_path / "en_pulse.dat").write_text(open(os.path.join(CASES, name)).read())
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "enable.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout
