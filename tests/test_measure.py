# Bench measurement tests

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.2
F0 = 433e6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def square(time, freq, delay_deg=0.0, edge=30e-12):
    """CMOS-like square wave of vdd swing, lagging by delay_deg, with finite edges."""
    phase = (time * freq - delay_deg / 360.0) % 1.0
    ramp = edge * freq
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - 0.5) / ramp, 0, 1)
    return VDD * (rising - falling)


def eight_outputs(time, freq, lags):
    """out k lags out0 by the sum of the first k lags."""
    outputs = {}
    total = 0.0
    for k in range(8):
        outputs[f"out{k}"] = square(time, freq, total)
        total += lags[k]
    return outputs


# Crossings and frequency

def test_crossings_rise_and_fall_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.5 * np.sin(2 * math.pi * 1e9 * time)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_frequency_of_a_settled_wave():
    print("frequency of a 433 MHz square wave")
    time = np.linspace(0, 60e-9, 60001)
    f, mismatch = measure.frequency(time, square(time, F0), 0.6)
    assert f == pytest.approx(F0, rel=1e-4)
    assert mismatch < 1e-4


def test_frequency_refused_while_it_drifts():
    print("a 1% chirp over the record gives no figure")
    time = np.linspace(0, 60e-9, 60001)
    phase = F0 * time * (1 + 0.1 * time / 60e-9)
    value = 0.6 + 0.5 * np.sin(2 * math.pi * phase)
    f, mismatch = measure.frequency(time, value, 0.6)
    assert f is None
    assert mismatch > measure.SETTLE_TOLERANCE


def test_frequency_refused_with_too_few_cycles():
    time = np.linspace(0, 10e-9, 10001)
    f, _ = measure.frequency(time, square(time, F0), 0.6)
    assert f is None


# Swing

def test_swing_of_a_settled_wave():
    time = np.linspace(0, 60e-9, 60001)
    value = 1.2 - 0.2375 + 0.2375 * np.sin(2 * math.pi * F0 * time)
    assert measure.swing(time, value, 1 / F0) == pytest.approx(0.475, rel=1e-3)


def test_swing_refused_while_it_grows():
    print("a swing still growing by 5% between windows gives no figure")
    time = np.linspace(0, 60e-9, 60001)
    amplitude = 0.2375 * (1 + 0.15 * time / 60e-9)
    value = 0.96 + amplitude * np.sin(2 * math.pi * F0 * time)
    assert measure.swing(time, value, 1 / F0) is None


# Phase spacing

def test_spacing_errors_follow_the_lags_and_their_sign():
    print("spacing errors of eight outputs with known lags")
    time = np.linspace(0, 40e-9, 160001)
    lags = [45.0, 46.0, 45.0, 43.5, 45.0, 45.0, 46.5, 44.0]
    table = eight_outputs(time, F0, lags)
    edges = [measure.crossings(time, table[f"out{k}"], 0.6, "rise") for k in range(8)]
    errors = measure.spacing_errors(edges, 1 / F0)
    assert errors == pytest.approx([lag - 45.0 for lag in lags], abs=0.02)


def test_spacing_errors_of_reversed_order_are_not_small():
    time = np.linspace(0, 40e-9, 160001)
    table = eight_outputs(time, F0, [-45.0] * 8)
    edges = [measure.crossings(time, table[f"out{k}"], 0.6, "rise") for k in range(8)]
    errors = measure.spacing_errors(edges, 1 / F0)
    assert min(abs(error) for error in errors) > 200


@pytest.mark.parametrize("first,second", [(1.0, -2.0), (-2.0, 1.0)])
def test_phase_bench_picks_the_worst_in_both_orders(tmp_path, first, second, capsys):
    print("err_max is the largest magnitude whichever output carries it")
    time = np.linspace(0, 60e-9, 240001)
    lags = [45.0 + first, 45.0 + second - first, 45.0 - second] + [45.0] * 5
    table = {"time": time, "vdd": np.full_like(time, VDD), "code": np.full_like(time, 4.0),
             "vtune": np.full_like(time, 0.1)}
    table.update(eight_outputs(time, F0, lags))
    write_table(tmp_path / "phase.dat", table)
    measure.bench_phase_errors(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["err_max_deg"]) == pytest.approx(max(abs(first), abs(second - first), abs(second)), abs=0.03)
    assert float(figures["err0_deg"]) == pytest.approx(first, abs=0.03)
    assert float(figures["f_mhz"]) == pytest.approx(433.0, rel=1e-4)


def test_phase_bench_gives_no_spacing_off_frequency(tmp_path, capsys):
    print("a ring 2% off 433 MHz gives f_mhz but no spacing figure")
    time = np.linspace(0, 60e-9, 120001)
    table = {"time": time, "vdd": np.full_like(time, VDD), "code": np.full_like(time, 3.0),
             "vtune": np.full_like(time, 0.0)}
    table.update(eight_outputs(time, 1.02 * F0, [45.0] * 8))
    write_table(tmp_path / "phase.dat", table)
    measure.bench_phase_errors(str(tmp_path))
    out = capsys.readouterr().out
    assert "f_mhz = " in out
    assert "err_max_deg" not in out and "err0_deg" not in out


def test_phase_bench_gives_no_spacing_near_a_tune_rail(tmp_path, capsys):
    time = np.linspace(0, 60e-9, 120001)
    table = {"time": time, "vdd": np.full_like(time, VDD), "code": np.full_like(time, 7.0),
             "vtune": np.full_like(time, 0.395)}
    table.update(eight_outputs(time, F0, [45.0] * 8))
    write_table(tmp_path / "phase.dat", table)
    measure.bench_phase_errors(str(tmp_path))
    assert "err_max_deg" not in capsys.readouterr().out


# Function

def test_outputs_ok_counts_good_outputs_only():
    print("eight good outputs, then one short of rail and one out of order")
    time = np.linspace(0, 40e-9, 160001)
    table = {"time": time}
    table.update(eight_outputs(time, F0, [45.0] * 8))
    assert measure.outputs_ok(table, VDD, 20e-9, 1 / F0) == 8
    table["out3"] = 0.3 + 0.5 * table["out3"]
    assert measure.outputs_ok(table, VDD, 20e-9, 1 / F0) == 7
    table.update(eight_outputs(time, F0, [45.0] * 8))
    table["out5"], table["out6"] = table["out6"].copy(), table["out5"].copy()
    assert measure.outputs_ok(table, VDD, 20e-9, 1 / F0) < 8


def test_outputs_ok_of_a_reversed_ring_is_zero():
    time = np.linspace(0, 40e-9, 160001)
    table = {"time": time}
    table.update(eight_outputs(time, F0, [-45.0] * 8))
    assert measure.outputs_ok(table, VDD, 20e-9, 1 / F0) == 0


# Start-up and steps

def test_start_time_of_a_known_envelope():
    print("envelope 1 - exp(-t/20 ns) reaches 90% at 46.05 ns")
    time = np.linspace(0, 200e-9, 400001)
    after = np.clip(time - 10e-9, 0, None)
    envelope = 0.45 * (1 - np.exp(-after / 20e-9))
    diff = envelope * np.sin(2 * math.pi * F0 * time)
    t = measure.start_time(time, diff, 10e-9)
    assert t == pytest.approx(20e-9 * math.log(10), abs=1.5e-9)


def test_start_time_of_a_dead_ring_is_none():
    print("a static imbalance that decays gives no start time")
    time = np.linspace(0, 150e-9, 30001)
    diff = 0.025 * np.exp(-np.clip(time - 10e-9, 0, None) / 30e-9)
    assert measure.start_time(time, diff, 10e-9) is None


def test_start_time_of_a_ring_too_small_is_none():
    print("a ring that settles at 0.2 V, below the least swing, gives no start time")
    time = np.linspace(0, 150e-9, 60001)
    diff = 0.2 * np.sin(2 * math.pi * F0 * time) * (time > 10e-9)
    assert measure.start_time(time, diff, 10e-9) is None


@pytest.mark.parametrize("shift", [0.0004, -0.0004])
def test_level_shift_of_a_rippled_bus(shift):
    print("bus 0.4 mV off after en_d under a 0.1 mV ripple, either sign")
    time = np.linspace(0, 150e-9, 150001)
    value = 0.45 + 0.0001 * np.sin(2 * math.pi * 2 * F0 * time)
    value[(time > 10e-9) & (time < 45e-9)] -= 0.1
    value[time >= 45e-9] += shift
    assert measure.level_shift(time, value, 10e-9, 50e-9, 40e-9) == pytest.approx(shift, abs=2e-5)


def test_level_shift_needs_both_windows():
    time = np.linspace(0, 100e-9, 1001)
    value = np.full_like(time, 0.45)
    assert measure.level_shift(time, value, 10e-9, 120e-9, 40e-9) is None
    assert measure.level_shift(time, value, -5e-9, 50e-9, 4e-9) is None


# Loop margins

def test_loop_margins_of_a_two_pole_loop():
    print("two-pole loop: gain 1000, poles 100 kHz and 100 MHz")
    freq = np.logspace(3, 10, 2001)
    s = 2j * math.pi * freq
    gain = 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e8)))
    ugf, margin = measure.loop_margins(freq, gain)
    expected_ugf = 78.6e6
    expected = 180 - math.degrees(math.atan(expected_ugf / 1e5) + math.atan(expected_ugf / 1e8))
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_margins_of_an_inverted_loop_are_not_healthy():
    print("the same loop with its sign swapped shows a margin near -180 degrees off")
    freq = np.logspace(3, 10, 2001)
    s = 2j * math.pi * freq
    gain = -1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e8)))
    _, margin = measure.loop_margins(freq, gain)
    assert margin < 0 or margin > 180


# Inputs that must fail

def test_missing_file_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.load(os.path.join(CASES, "no_such_file.dat"))


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.load(os.path.join(CASES, "garbled.dat"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.load(os.path.join(CASES, "short_row.dat"))


def test_command_fails_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "function"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert " = " not in result.stdout


def test_command_prints_function_figures(tmp_path):
    print("whole command on a synthetic function record")
    time = np.linspace(0, 60e-9, 120001)
    table = {"time": time, "vdd": np.full_like(time, VDD)}
    table.update(eight_outputs(time, F0, [45.0] * 8))
    write_table(tmp_path / "function.dat", table)
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "function"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "outputs_ok = 8" in result.stdout
    assert "f_mhz = 433" in result.stdout
    assert "phase1_deg = 45" in result.stdout
    assert "phase7_deg = 315" in result.stdout


def test_power_of_a_known_current(tmp_path, capsys):
    print("2.5 mA from 1.2 V is 3 mW at 450 MHz")
    time = np.linspace(0, 60e-9, 120001)
    table = {"time": time, "vdd": np.full_like(time, VDD), "code": np.full_like(time, 4.0),
             "vtune": np.full_like(time, 0.0),
             "isupply": 2.5e-3 + 1e-3 * np.sin(2 * math.pi * 2 * 450e6 * time)}
    table.update(eight_outputs(time, 450e6, [45.0] * 8))
    write_table(tmp_path / "power.dat", table)
    measure.bench_power(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["p_mw"]) == pytest.approx(3.0, rel=2e-3)


def test_power_refused_off_frequency(tmp_path, capsys):
    print("a ring at 433 MHz gives no power figure for the 450 MHz row")
    time = np.linspace(0, 60e-9, 120001)
    table = {"time": time, "vdd": np.full_like(time, VDD), "code": np.full_like(time, 4.0),
             "vtune": np.full_like(time, 0.0), "isupply": np.full_like(time, 2.5e-3)}
    table.update(eight_outputs(time, F0, [45.0] * 8))
    write_table(tmp_path / "power.dat", table)
    measure.bench_power(str(tmp_path))
    assert "p_mw" not in capsys.readouterr().out


# Replica limits

@pytest.mark.parametrize("first,second", [(0.15, 1.05), (1.05, 0.15)])
def test_vbp_margin_takes_the_nearer_limit_in_both_orders(tmp_path, first, second):
    print("vbp 0.30 V between limits 0.15 and 1.05 V is 150 mV inside")
    path = tmp_path / "limits.txt"
    path.write_text(f"vbp 0.30 {first} {second}\n")
    vbp, lowest, highest = measure.read_limits(str(path))
    assert measure.vbp_margin(vbp, lowest, highest) == pytest.approx(0.15)
    path.write_text(f"vbp 1.00 {first} {second}\n")
    vbp, lowest, highest = measure.read_limits(str(path))
    assert measure.vbp_margin(vbp, lowest, highest) == pytest.approx(0.05)


def test_vbp_outside_its_limits_has_a_negative_margin():
    assert measure.vbp_margin(0.10, 0.15, 1.05) == pytest.approx(-0.05)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.txt"
    path.write_text("vbp 0.3 nan-ish 1.0\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_limits(str(path))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_limits(str(tmp_path / "none.txt"))


# Bias hold

def bias_lines(errors):
    lines = []
    for index, error in enumerate(errors):
        lines.append(f"range {index // 8} code {index % 8} bus {0.45 + error:.6f} vbn_raw 0.450000")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("position", [0, 15])
def test_bias_hold_takes_the_worst_setting_either_sign(tmp_path, capsys, position):
    print("one setting 2 mV low among settings 0.1 mV off")
    errors = [0.0001] * 16
    errors[position] = -0.002
    errors[15 - position] = 0.0003
    (tmp_path / "bias_dc.txt").write_text(bias_lines(errors))
    measure.bench_bias_dc(str(tmp_path))
    out = capsys.readouterr().out
    assert "bus_error_mv = 2\n" in out


def test_bias_hold_refuses_missing_settings(tmp_path):
    (tmp_path / "bias_dc.txt").write_text(bias_lines([0.0] * 15))
    with pytest.raises(measure.MeasureError, match="15 settings"):
        measure.bench_bias_dc(str(tmp_path))


def test_bias_hold_refuses_a_garbled_line(tmp_path):
    text = bias_lines([0.0] * 16).replace("vbn_raw 0.450000", "vbn_raw oops", 1)
    (tmp_path / "bias_dc.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_bias_dc(str(tmp_path))


# Fine-tune gain and swing readers

def ring_node(time, freq, swing):
    return 1.2 - swing / 2 + swing / 2 * np.sin(2 * math.pi * freq * time)


def write_kvco(folder, f_low, f_high, low=-0.05, high=0.05):
    time = np.linspace(0, 95e-9, 19001)
    for band in (0, 1):
        for code in (3, 4):
            for side, (freq, tune) in enumerate(((f_low, low), (f_high, high))):
                write_table(folder / f"kvco_{band}_{code}_{side}.dat",
                            {"time": time, "p0": ring_node(time, freq, 0.45), "vtune": np.full_like(time, tune)})


@pytest.mark.parametrize("f_low,f_high,expected", [(400e6, 406.5e6, 65.0), (406.5e6, 400e6, -65.0)])
def test_kvco_from_two_tune_points(tmp_path, capsys, f_low, f_high, expected):
    print("6.5 MHz over 100 mV is 65 MHz/V; a frequency that falls with tune gives -65")
    write_kvco(tmp_path, f_low, f_high)
    measure.bench_kvco(str(tmp_path))
    values = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("kvco_")]
    assert values == pytest.approx([expected] * 4, rel=2e-3)


def test_kvco_takes_the_tune_from_the_record(tmp_path, capsys):
    print("the same 6.5 MHz over a 50 mV step is 130 MHz/V")
    write_kvco(tmp_path, 400e6, 406.5e6, low=-0.025, high=0.025)
    measure.bench_kvco(str(tmp_path))
    assert "kvco_low_mhz_v = 130\n" in capsys.readouterr().out


def test_kvco_refuses_runs_away_from_the_centre(tmp_path):
    print("runs at 0 V and +1 V give a slope beyond the tune range, not the centre gain")
    write_kvco(tmp_path, 400e6, 406.5e6, low=0.0, high=1.0)
    with pytest.raises(measure.MeasureError, match="centre"):
        measure.bench_kvco(str(tmp_path))


def test_kvco_refuses_runs_at_one_tune(tmp_path):
    write_kvco(tmp_path, 400e6, 406.5e6, low=0.05, high=0.05)
    with pytest.raises(measure.MeasureError, match="tune differs"):
        measure.bench_kvco(str(tmp_path))


def test_kvco_refuses_a_missing_run(tmp_path):
    write_kvco(tmp_path, 400e6, 406.5e6)
    os.remove(tmp_path / "kvco_1_4_1.dat")
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_kvco(str(tmp_path))


def write_swing(folder, swings, held=None):
    """Every run of the swing bench, at 0.45 V unless swings names its band, code and tune."""
    time = np.linspace(0, 95e-9, 19001)
    for band, code, tune in measure.swing_runs():
        swing = swings.get((band, code, tune), 0.45)
        table = {"time": time}
        for k in range(4):
            table[f"p{k}"] = ring_node(time - k * 0.25e-9, 433e6, swing)
            table[f"n{k}"] = ring_node(time - k * 0.25e-9 - 1.155e-9, 433e6, swing)
        table["vtune"] = np.full_like(time, tune if held is None else held)
        write_table(folder / measure.swing_file(band, code, tune), table)


def test_swing_runs_hold_every_code_at_tune_0_and_both_tune_ends():
    runs = measure.swing_runs()
    assert all((band, code, 0.0) in runs for band in (0, 1) for code in range(8))
    assert any(tune == 0.4 for _, _, tune in runs) and any(tune == -0.4 for _, _, tune in runs)
    assert len(set(measure.swing_file(*run) for run in runs)) == len(runs)


def test_swing_deck_runs_what_the_reader_reads():
    print("the runs listed in benches/swing.sp against the reader's runs")
    with open(os.path.join(HERE, "..", "benches", "swing.sp")) as handle:
        line = next(text for text in handle if text.startswith("set runs = ("))
    words = line.split("(")[1].split(")")[0].split()
    listed = {(int(word) // 100, int(word) // 10 % 10, 0.4 * (int(word) % 10 - 1)) for word in words}
    assert {(band, code, round(tune, 3)) for band, code, tune in listed} == \
        {(band, code, round(tune, 3)) for band, code, tune in measure.swing_runs()}


@pytest.mark.parametrize("small,large", [((0, 7, 0.4), (0, 0, -0.4)), ((0, 0, -0.4), (0, 7, 0.4)),
                                         ((1, 2, 0.0), (0, 3, 0.0)), ((1, 5, 0.4), (1, 0, 0.0))])
def test_swing_takes_least_and_greatest_over_settings(tmp_path, capsys, small, large):
    print(f"swings of 0.32 V at {small} and 0.61 V at {large} among 0.45 V")
    assert small in measure.swing_runs() and large in measure.swing_runs()
    write_swing(tmp_path, {small: 0.32, large: 0.61})
    measure.bench_swing(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["min_mv"]) == pytest.approx(320, rel=2e-3)
    assert float(figures["max_mv"]) == pytest.approx(610, rel=2e-3)


def test_swing_refuses_a_missing_setting(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_swing(str(tmp_path))


def test_swing_refuses_a_missing_tune_end(tmp_path):
    print("the +0.4 V run at low band code 7 is missing")
    write_swing(tmp_path, {})
    os.remove(tmp_path / measure.swing_file(0, 7, 0.4))
    with pytest.raises(measure.MeasureError, match="swing_0_7_2.dat: missing"):
        measure.bench_swing(str(tmp_path))


def test_swing_refuses_a_run_at_the_wrong_tune(tmp_path):
    print("every run held at tune 0 fails on the first tune end")
    write_swing(tmp_path, {}, held=0.0)
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.bench_swing(str(tmp_path))


def test_swing_not_settled_gives_no_figure(tmp_path, capsys):
    print("a swing still growing by 10% over the record gives no figure")
    write_swing(tmp_path, {})
    path = tmp_path / measure.swing_file(1, 3, 0.0)
    table = measure.load(str(path))
    table["p2"] = 1.2 + (table["p2"] - 1.2) * (1 + 2.0 * table["time"] / 95e-9)
    write_table(path, table)
    measure.bench_swing(str(tmp_path))
    assert "min_mv" not in capsys.readouterr().out


# Range change

def range_record(first, second):
    """en rises at 10, 410 and 810 ns; the bus holds an error after each range change."""
    time = np.linspace(0, 910e-9, 9101)
    en = VDD * (((time > 10e-9) & (time < 110e-9)) | ((time > 410e-9) & (time < 510e-9)) | (time > 810e-9))
    raw = np.where(time < 110e-9, 0.41, np.where(time < 610e-9, 0.45, 0.41))
    bus = raw.copy()
    bus[(time >= 400e-9) & (time < 510e-9)] += first
    bus[time >= 800e-9] += second
    return {"time": time, "bus": bus, "vbn_raw": raw, "en": en, "vdd": np.full_like(time, VDD)}


@pytest.mark.parametrize("first,second", [(-0.002, 0.0003), (0.0003, -0.002)])
def test_range_change_takes_the_worse_transition(tmp_path, capsys, first, second):
    print("bus 2 mV off after one of the two range changes")
    write_table(tmp_path / "range_change.dat", range_record(first, second))
    measure.bench_range_change(str(tmp_path))
    assert "bus_error_mv = 2\n" in capsys.readouterr().out


def test_range_change_needs_three_enables(tmp_path):
    record = range_record(0.0, 0.0)
    record["en"] = np.where(record["time"] > 10e-9, VDD, 0.0)
    write_table(tmp_path / "range_change.dat", record)
    with pytest.raises(measure.MeasureError, match="1 rising edges"):
        measure.bench_range_change(str(tmp_path))


# Enable after a range change

def enable_record(t_enable, swing, rise, vbp, band, tune, freq=300e6, after=150e-9):
    """Eight ring nodes whose swing grows linearly from en to its final value over rise, vbp held."""
    time = np.arange(0, t_enable + after, 50e-12)
    grown = swing * np.clip((time - t_enable) / rise, 0, 1)
    table = {"time": time}
    for k in range(4):
        phase = 2 * math.pi * (freq * time - k / 8)
        table[f"p{k}"] = VDD - grown / 2 + grown / 2 * np.sin(phase)
        table[f"n{k}"] = VDD - grown / 2 - grown / 2 * np.sin(phase)
    table["vbp"] = np.full_like(time, vbp)
    table["en"] = np.where(time > t_enable, VDD, 0.0)
    table["range"] = np.where(time > 100e-9, band * VDD, (1 - band) * VDD) if t_enable > 100e-9 \
        else np.full_like(time, band * VDD)
    table["vtune"] = np.full_like(time, tune)
    table["vdd"] = np.full_like(time, VDD)
    return table


def write_range_enable(folder, runs):
    """runs maps the new band to the swing, rise time and vbp after the change; references settle at
    0.45 V within 20 ns with vbp at 0.6 V."""
    for old, new, code, tune in measure.RANGE_ENABLE_RUNS:
        swing, rise, vbp = runs[new]
        write_table(folder / measure.range_enable_file(new, new, code, tune),
                    enable_record(2e-9, 0.45, 20e-9, 0.6, new, tune))
        write_table(folder / measure.range_enable_file(old, new, code, tune),
                    enable_record(600e-9, swing, rise, vbp, new, tune))


def range_enable_figures(folder, capsys):
    measure.bench_range_enable(str(folder))
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_range_enable_files_match_the_deck():
    print("run names as the deck writes them: bands, code and tune end")
    assert measure.range_enable_file(0, 1, 0, -0.4) == "range_enable_0100.dat"
    assert measure.range_enable_file(1, 0, 7, 0.4) == "range_enable_1072.dat"
    deck = open(os.path.join(HERE, "..", "benches", "range_enable.sp")).read()
    assert "set runs = ( 0100 1072 1100 0072 )" in deck


@pytest.mark.parametrize("slow", [0, 1])
def test_range_enable_reads_swing_start_and_vbp(tmp_path, capsys, slow):
    print("one band change starts in 40 ns at 0.5 V, the other in 10 ns at 0.42 V, in both orders")
    runs = {slow: (0.5, 40e-9, 0.612), 1 - slow: (0.42, 10e-9, 0.591)}
    write_range_enable(tmp_path, runs)
    found = range_enable_figures(tmp_path, capsys)
    order = [new for _, new, _, _ in measure.RANGE_ENABLE_RUNS]
    swings = found["swing_mv"]
    assert swings[0::2] == pytest.approx([1e3 * runs[new][0] for new in order], rel=0.005)
    assert swings[1::2] == pytest.approx([1e3 * runs[new][0] for new in order], rel=0.005)
    # |p0 - n0| reaches 0.9 of the reference's 0.45 V at 0.405 V over the final swing of the rise, within a period
    expected = [0.9 * 0.45 / runs[new][0] * runs[new][1] * 1e9 for new in order]
    for start, want in zip(found["t_start_ns"], expected):
        assert want - 0.1 <= start <= want + 3.4
    assert found["vbp_error_mv"] == pytest.approx([1e3 * (runs[new][2] - 0.6) for new in order], abs=1e-6)


def test_range_enable_prints_a_start_never_reached_as_the_run_length(tmp_path, capsys):
    print("a ring that stays at 0.2 V never reaches 90% of the settled 0.45 V")
    write_range_enable(tmp_path, {0: (0.2, 10e-9, 0.62), 1: (0.45, 20e-9, 0.6)})
    measure.bench_range_enable(str(tmp_path))
    out = capsys.readouterr().out
    starts = [float(line.split(" = ")[1]) for line in out.splitlines() if line.startswith("t_start_ns")]
    assert starts[measure.RANGE_ENABLE_RUNS.index((1, 0, 7, 0.4))] == pytest.approx(150.0, abs=0.1)
    assert "never reaches" in out


def test_range_enable_refuses_a_missing_run(tmp_path):
    write_range_enable(tmp_path, {0: (0.45, 20e-9, 0.6), 1: (0.45, 20e-9, 0.6)})
    os.remove(tmp_path / measure.range_enable_file(0, 1, 0, -0.4))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_range_enable(str(tmp_path))


def test_range_enable_refuses_a_second_enable(tmp_path):
    write_range_enable(tmp_path, {0: (0.45, 20e-9, 0.6), 1: (0.45, 20e-9, 0.6)})
    path = tmp_path / measure.range_enable_file(1, 0, 7, 0.4)
    table = measure.load(str(path))
    table["en"] = np.where((table["time"] > 300e-9) & (table["time"] < 310e-9), VDD, table["en"])
    write_table(path, table)
    with pytest.raises(measure.MeasureError, match="2 rising edges"):
        measure.bench_range_enable(str(tmp_path))


def test_range_enable_refuses_a_run_left_at_the_old_band(tmp_path):
    write_range_enable(tmp_path, {0: (0.45, 20e-9, 0.6), 1: (0.45, 20e-9, 0.6)})
    path = tmp_path / measure.range_enable_file(0, 1, 0, -0.4)
    table = measure.load(str(path))
    table["range"] = np.zeros_like(table["time"])
    write_table(path, table)
    with pytest.raises(measure.MeasureError, match="expected band 1"):
        measure.bench_range_enable(str(tmp_path))


def test_range_enable_refuses_a_garbled_run(tmp_path):
    write_range_enable(tmp_path, {0: (0.45, 20e-9, 0.6), 1: (0.45, 20e-9, 0.6)})
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / measure.range_enable_file(1, 0, 7, 0.4))
    with pytest.raises(measure.MeasureError):
        measure.bench_range_enable(str(tmp_path))


# Power-up

def power_up_record(taus, amplitude=0.05, end=400e-6):
    """vdd ramps in 100 ns; each bias line settles exponentially from 50 mV off with its own time constant."""
    time = np.concatenate([np.linspace(0, 100e-9, 101), np.linspace(101e-9, end, 40000)])
    table = {"time": time, "vdd": VDD * np.clip(time / 100e-9, 0, 1)}
    for line, level in zip(measure.POWER_UP_LINES, (0.6, 0.45, 0.2)):
        table[line] = level + amplitude * np.exp(-np.clip(time - 100e-9, 0, None) / taus.get(line, 5e-6))
    return table


@pytest.mark.parametrize("slow", [0, 1])
def test_power_up_takes_the_slowest_line_of_either_setting(tmp_path, capsys, slow):
    print("vbt at one setting settles in 10 us, every other line in 5 us: wait 10 us ln(100)")
    write_table(tmp_path / f"power_up_{slow}.dat", power_up_record({"vbt": 10e-6}))
    write_table(tmp_path / f"power_up_{1 - slow}.dat", power_up_record({"vbp": 2e-6}))
    measure.bench_power_up(str(tmp_path))
    out = capsys.readouterr().out
    assert float(out.split("wait_us = ")[1].split()[0]) == pytest.approx(10 * math.log(100), rel=0.01)
    assert f"last: vbt at setting {slow}" in out


def test_power_up_refuses_a_line_still_moving(tmp_path):
    write_table(tmp_path / "power_up_0.dat", power_up_record({"bus": 200e-6}))
    write_table(tmp_path / "power_up_1.dat", power_up_record({}))
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.bench_power_up(str(tmp_path))


def test_power_up_refuses_a_supply_that_never_comes_up(tmp_path):
    record = power_up_record({})
    record["vdd"] = np.zeros_like(record["time"])
    write_table(tmp_path / "power_up_0.dat", record)
    write_table(tmp_path / "power_up_1.dat", power_up_record({}))
    with pytest.raises(measure.MeasureError, match="never comes up"):
        measure.bench_power_up(str(tmp_path))


def test_power_up_refuses_a_missing_setting(tmp_path):
    write_table(tmp_path / "power_up_0.dat", power_up_record({}))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_power_up(str(tmp_path))


# Code sweep and long settling run

SWEEP_TIME = np.linspace(0, 100e-9, 20001)
SWEEP_TUNES = (-0.4, 0.0, 0.4)


def sweep_record(frequency, tune, swing=0.45):
    """Eight ring nodes at one frequency and swing, and the tune held during the run."""
    table = {"time": SWEEP_TIME}
    for k in range(4):
        table[f"p{k}"] = ring_node(SWEEP_TIME - k * 0.125 / frequency, frequency, swing)
        table[f"n{k}"] = ring_node(SWEEP_TIME - (k * 0.125 + 0.5) / frequency, frequency, swing)
    table["vtune"] = np.full_like(SWEEP_TIME, tune)
    return table


def write_sweep(folder, gap_at, tunes=SWEEP_TUNES, swings=None):
    for band in (0, 1):
        for code in range(8):
            base = 200e6 + 60e6 * band + 20e6 * code
            if (band, code) > gap_at:
                base += 90e6
            for index, tune in enumerate(tunes):
                swing = (swings or {}).get((band, code, index), 0.45)
                write_table(folder / f"sweep_{band}_{code}_{index}.dat",
                            sweep_record(base + 50e6 * index, tune, swing))


@pytest.mark.parametrize("gap_at", [(0, 2), (1, 5)])
def test_sweep_finds_the_least_overlap(tmp_path, capsys, gap_at):
    print("codes overlap by 80 MHz but one pair leaves a 10 MHz gap")
    write_sweep(tmp_path, gap_at)
    measure.bench_sweep(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["overlap_min_mhz"]) == pytest.approx(-10.0, abs=0.3)
    assert float(figures["f_low_0_0_mhz"]) == pytest.approx(200.0, rel=1e-3)
    assert float(figures["f_high_7_2_mhz"]) == pytest.approx(200 + 60 + 140 + 90 + 100, rel=1e-3)


@pytest.mark.parametrize("small,large", [((0, 7, 2), (1, 0, 0)), ((1, 0, 0), (0, 7, 2))])
def test_sweep_takes_least_and_greatest_swing(tmp_path, capsys, small, large):
    print(f"swings of 0.29 V at {small} and 0.64 V at {large} among 0.45 V")
    write_sweep(tmp_path, (1, 7), swings={small: 0.29, large: 0.64})
    measure.bench_sweep(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["swing_min_mv"]) == pytest.approx(290, rel=2e-3)
    assert float(figures["swing_max_mv"]) == pytest.approx(640, rel=2e-3)
    band, code, index = small
    name = ("low", "high")[band]
    assert float(figures[f"swing_min_{name}_{code}_{index}_mv"]) == pytest.approx(290, rel=2e-3)


def test_sweep_refuses_a_run_at_the_wrong_tune(tmp_path):
    print("a run held at +0.2 V where -0.4 V was asked for stops the sweep")
    write_sweep(tmp_path, (1, 7), tunes=(0.2, 0.0, 0.4))
    with pytest.raises(measure.MeasureError, match="expected -0.4 V"):
        measure.bench_sweep(str(tmp_path))


def test_sweep_refuses_a_missing_run(tmp_path):
    write_sweep(tmp_path, (1, 7))
    os.remove(tmp_path / "sweep_1_3_1.dat")
    with pytest.raises(measure.MeasureError, match="sweep_1_3_1.dat"):
        measure.bench_sweep(str(tmp_path))


def test_settle_error_of_a_slow_drift(tmp_path, capsys):
    print("a ring that is 0.5% fast early and settles later reads +0.5%")
    time = np.linspace(0, 600e-9, 240001)
    freq = 433e6 * (1 + 0.005 * (time < 150e-9))
    phase = np.cumsum(freq) * (time[1] - time[0])
    write_table(tmp_path / "settle.dat", {"time": time, "p0": 0.975 + 0.225 * np.sin(2 * math.pi * phase)})
    measure.bench_settle(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_error_pct"]) == pytest.approx(0.5, abs=0.02)


def test_settle_refuses_a_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bench_settle(str(tmp_path))
