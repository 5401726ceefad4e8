# Behavioural model of the ring

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import cesro_model as model  # noqa: E402

VDD = 1.2
SWING = 0.5
TUNE_SLOPE = 50e-6
TUNE_CENTRE = 30e-6
UNITS = {0: 20e-6, 1: 30e-6}
NODE_CAP = 100e-15
CONVERTER_CAP = 20e-15


def tail_current(band, code, vt, units=UNITS, extra=None):
    current = units[band] * (6 + code) + TUNE_CENTRE + TUNE_SLOPE * vt
    if extra is not None and (band, code) in extra:
        current += extra[(band, code)]
    return current


def write_dc(folder, units=UNITS, extra=None, drop=None, swing=SWING):
    path = os.path.join(folder, "dc.txt")
    with open(path, "w") as handle:
        for band, code, vt in model.needed_points():
            if (band, code, vt) == drop:
                continue
            current = tail_current(band, code, vt, units, extra)
            handle.write(f"{band} {code} {vt} {current:.9g} {VDD - swing:.9g} {VDD}\n")
    return path


def write_d2c(folder, cap=CONVERTER_CAP):
    path = os.path.join(folder, "d2c.dat")
    freq = np.geomspace(*model.D2C_SPAN_HZ, 30)
    with open(path, "w") as handle:
        handle.write(" frequency cap\n")
        for value in freq:
            handle.write(f" {value:.8e} {cap:.8e}\n")
    return path


def ring(folder, units=UNITS, extra=None):
    """A ring whose frequency is exactly I / (8 * 0.5 V * 100 fF): 2.5 MHz per uA."""
    rows = model.read_dc(write_dc(folder, units, extra))
    result = model.Ring(model.TailCurrent(rows), model.Swing(rows), model.read_d2c(write_d2c(folder)))
    calibrate(result, lambda band, current: NODE_CAP, units, extra)
    return result


def calibrate(result, node_cap, units=UNITS, extra=None, exponent=0.0):
    """Feed each band's calibration runs of a ring with node_cap(band, current) and a swing law."""
    for band in model.BANDS:
        runs = []
        for setting in model.CALIBRATIONS:
            if setting["rng"] != band:
                continue
            current = tail_current(band, setting["code"], setting["vt"], units, extra)
            swing = SWING * (current / model.REFERENCE_CURRENT) ** exponent
            runs.append((setting, current / (2 * model.CELLS * swing * node_cap(band, current))))
        result.calibrate(band, runs)


# Tail current and frequency

def test_tail_current_of_known_dac(tmp_path):
    print("tail current: unit, tune centre and steps of a straight DAC")
    rows = model.read_dc(write_dc(str(tmp_path)))
    tail = model.TailCurrent(rows)
    assert tail.unit[0] == pytest.approx(20e-6, rel=1e-6)
    assert tail.unit[1] == pytest.approx(30e-6, rel=1e-6)
    assert tail.tune_centre[1] == pytest.approx(TUNE_CENTRE, rel=1e-6)
    assert np.max(np.abs(tail.code_error[1])) < 1e-6
    assert tail(1, 3, 0.4) == pytest.approx(30e-6 * 9 + 30e-6 + 20e-6, rel=1e-6)
    assert tail(1, 3, -0.4) < tail(1, 3, 0.4)


def test_frequency_of_known_ring(tmp_path):
    print("frequency: 2.5 MHz per uA, core capacitance 80 fF")
    result = ring(str(tmp_path))
    assert result.core_cap[0] == pytest.approx(NODE_CAP - CONVERTER_CAP, rel=1e-6)
    assert result.core_cap[1] == pytest.approx(NODE_CAP - CONVERTER_CAP, rel=1e-6)
    assert result.frequency(1, 0, 0.0) == pytest.approx(210 * 2.5e6, rel=1e-6)
    assert result.frequency(0, 7, 0.4) == pytest.approx(310 * 2.5e6, rel=1e-6)
    assert result.frequency(0, 0, -0.4) == pytest.approx(130 * 2.5e6, rel=1e-6)


def test_converter_capacitance_slows_ring(tmp_path):
    print("frequency: the converter's capacitance adds to the core's")
    result = ring(str(tmp_path))
    result.d2c_cap = result.d2c_cap * 2
    assert result.frequency(1, 0, 0.0) == pytest.approx(210e-6 / (8 * SWING * 120e-15), rel=1e-6)


def test_overlap_of_known_ring(tmp_path):
    print("overlap: 50 MHz in the low band, 25 MHz in the high band")
    overlap, band, code = model.least_overlap(ring(str(tmp_path)))
    assert overlap == pytest.approx(25e6, rel=1e-6)
    assert band == 1


def test_overlap_least_band_both_orders(tmp_path):
    print("overlap: the least band is found whichever band it is")
    overlap, band, _ = model.least_overlap(ring(str(tmp_path), units={0: 30e-6, 1: 20e-6}))
    assert overlap == pytest.approx(25e6, rel=1e-6)
    assert band == 0


def test_overlap_gap_from_one_code_step(tmp_path):
    print("overlap: a two-unit leg 1.5 units too large opens a gap of 25 MHz after code 1")
    extra = {(0, code): 30e-6 for code in (2, 3, 6, 7)}
    overlap, band, code = model.least_overlap(ring(str(tmp_path), extra=extra))
    assert overlap == pytest.approx(-25e6, rel=1e-6)
    assert overlap < 0
    assert (band, code) in ((0, 1), (0, 5))


def test_overlap_least_code_both_orders(tmp_path):
    print("overlap: a short step is found at either end of the codes")
    for low_code in (0, 5):
        extra = {(1, code): 4e-6 for code in range(low_code + 1, 8)}
        overlap, band, code = model.least_overlap(ring(str(tmp_path), extra=extra))
        assert (band, code) == (1, low_code)
        assert overlap == pytest.approx(25e6 - 4e-6 * 2.5e12, rel=1e-6)


def test_pick_setting_of_known_ring(tmp_path):
    print("target: 612.5 MHz is high band code 1 at 0.1 V")
    setting = model.pick_setting(ring(str(tmp_path)), target=612.5e6)
    assert setting["reached"]
    assert setting["code"] == 1
    assert setting["vt"] == pytest.approx(0.1, abs=1e-4)


def test_pick_setting_nearest_centre_both_orders(tmp_path):
    print("target: of two codes that both reach it, the one nearer the tune centre")
    result = ring(str(tmp_path))
    lower = model.pick_setting(result, target=252 * 2.5e6)
    assert (lower["code"], lower["vt"]) == (1, pytest.approx(0.24, abs=1e-4))
    upper = model.pick_setting(result, target=258 * 2.5e6)
    assert (upper["code"], upper["vt"]) == (2, pytest.approx(-0.24, abs=1e-4))


def test_pick_setting_out_of_reach_both_ends(tmp_path):
    print("target: out of reach, the nearer end of the band stands in and says so")
    result = ring(str(tmp_path))
    below = model.pick_setting(result, target=100e6)
    assert (below["code"], below["vt"], below["reached"]) == (0, -0.4, False)
    above = model.pick_setting(result, target=2e9)
    assert (above["code"], above["vt"], above["reached"]) == (7, 0.4, False)


def test_pick_setting_in_gap(tmp_path):
    print("target: a frequency in a gap between codes fails")
    extra = {(1, code): 30e-6 for code in range(1, 8)}
    with pytest.raises(model.ModelError):
        model.pick_setting(ring(str(tmp_path), extra=extra), target=(230 + 10) * 2.5e6)


def test_worst_error_both_orders():
    print("agreement: the larger error is taken in either order")
    measured = {"a": 100e6, "b": 200e6}
    assert model.worst_error({"a": 103e6, "b": 202e6}, measured) == (pytest.approx(3.0), "a")
    assert model.worst_error({"a": 101e6, "b": 192e6}, measured) == (pytest.approx(4.0), "b")


def test_worst_error_against_transistors_not_model():
    print("agreement: the error is taken against the transistors' frequency")
    error, _ = model.worst_error({"a": 200e6}, {"a": 100e6})
    assert error == pytest.approx(100.0)


def test_worst_error_missing_checkpoint():
    print("agreement: a checkpoint without a transistor run fails")
    with pytest.raises(model.ModelError):
        model.worst_error({"a": 1e8, "b": 2e8}, {"a": 1e8})


# Measured inputs that must fail

def test_missing_dc_file(tmp_path):
    print("input: a missing DC record fails")
    with pytest.raises(model.ModelError):
        model.read_dc(str(tmp_path / "dc.txt"))


def test_garbled_dc_line(tmp_path):
    print("input: a garbled DC line fails")
    path = write_dc(str(tmp_path))
    with open(path, "a") as handle:
        handle.write("1 3 0.0 nan-ish 0.7 1.2\n")
    with pytest.raises(model.ModelError):
        model.read_dc(path)


def test_missing_dc_setting(tmp_path):
    print("input: a DC record without one setting fails")
    rows = model.read_dc(write_dc(str(tmp_path), drop=(1, 4, 0.0)))
    with pytest.raises(model.ModelError):
        model.TailCurrent(rows)


def test_tune_of_wrong_sign(tmp_path):
    print("input: a tail current that falls with tune fails")
    path = os.path.join(str(tmp_path), "dc.txt")
    with open(path, "w") as handle:
        for band, code, vt in model.needed_points():
            current = UNITS[band] * (6 + code) + TUNE_CENTRE - TUNE_SLOPE * vt
            handle.write(f"{band} {code} {vt} {current:.9g} {VDD - SWING} {VDD}\n")
    with pytest.raises(model.ModelError):
        model.TailCurrent(model.read_dc(path))


def test_garbled_converter_record(tmp_path):
    print("input: a garbled converter record fails")
    path = tmp_path / "d2c.dat"
    path.write_text(" frequency cap\n 1e8 2e-14\n 2e8 oops\n")
    with pytest.raises(Exception):
        model.read_d2c(str(path))


def test_unsettled_checkpoint(tmp_path):
    print("input: a ring whose period still moves gives no frequency")
    time = np.arange(0, 60e-9, 10e-12)
    phase = 2 * math.pi * (300e6 * time + 2e15 * time ** 2)
    path = tmp_path / "ring.dat"
    with open(path, "w") as handle:
        handle.write(" time diff\n")
        for t, p in zip(time, phase):
            handle.write(f" {t:.6e} {0.4 * math.sin(p):.6e}\n")
    with pytest.raises(model.ModelError):
        model.measured_frequency(str(path))


def test_settled_checkpoint(tmp_path):
    print("input: a settled 433 MHz ring reads 433 MHz")
    time = np.arange(0, 60e-9, 10e-12)
    path = tmp_path / "ring.dat"
    with open(path, "w") as handle:
        handle.write(" time diff\n")
        for t in time:
            handle.write(f" {t:.6e} {0.4 * math.sin(2 * math.pi * 433e6 * t):.6e}\n")
    assert model.measured_frequency(str(path)) == pytest.approx(433e6, rel=1e-4)


def test_missing_checkpoint_waveform(tmp_path):
    print("input: a missing waveform fails")
    with pytest.raises(Exception):
        model.measured_frequency(str(tmp_path / "target.dat"))


# Deck settings

def altered(lines):
    """Value each source gets from setting_lines, with the rail at 1.2 V."""
    values = {}
    level = None
    for line in lines:
        fields = line.split()
        if fields[0] == "let":
            level = float(fields[3]) * VDD
            continue
        source = fields[1].lstrip("@").split("[")[0]
        value = fields[-1] if fields[2] == "dc" else fields[5]
        values[source] = level if value == "$&level" else float(value)
    return values


@pytest.mark.parametrize("pwl", [False, True])
def test_setting_lines_of_known_setting(pwl):
    print("settings: high band code 5 at -0.2 V sets range, bits 0 and 2 and the tune pair")
    values = altered(model.setting_lines({"rng": 1, "code": 5, "vt": -0.2}, pwl))
    assert values == pytest.approx({"vrange": VDD, "vcode0": VDD, "vcode1": 0.0, "vcode2": VDD,
                                    "vtunep": 0.5, "vtunen": 0.7})
    print("settings: low band code 6 at +0.4 V, the other bits and the other sign")
    values = altered(model.setting_lines({"rng": 0, "code": 6, "vt": 0.4}, pwl))
    assert values == pytest.approx({"vrange": 0.0, "vcode0": 0.0, "vcode1": VDD, "vcode2": VDD,
                                    "vtunep": 0.8, "vtunen": 0.4})


@pytest.mark.parametrize("harness", ["harness.spice", "harness_dc.spice"])
def test_harness_derives_sources_as_the_deck_does(harness):
    print(f"settings: {harness} derives range, code bits and tune as setting_lines assumes")
    text = open(os.path.join(model.ROOT, "benches", harness)).read()
    expected = {"vrange": "{rng*vdd}", "vcode0": "{b0*vdd}", "vcode1": "{b1*vdd}", "vcode2": "{b2*vdd}",
                "vtunep": f"{{{model.TUNE_MID:g}+vt/2}}", "vtunen": f"{{{model.TUNE_MID:g}-vt/2}}"}
    for source, value in expected.items():
        line = next(line for line in text.splitlines() if line.startswith(source + " "))
        assert value in line, line
    assert ".param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}" in text


# Phase spacing

def test_spacing_of_one_heavy_stage():
    print("spacing: 1 fF more on stage 0 of 100 fF moves its two spacings by 0.3375 degrees")
    errors = model.spacing_errors([1e-15, 0, 0, 0], 100e-15)
    assert errors[3] == pytest.approx(0.3375, rel=1e-6)
    assert errors[7] == pytest.approx(0.3375, rel=1e-6)
    assert errors[0] == pytest.approx(-0.1125, rel=1e-6)
    assert sum(errors) == pytest.approx(0.0, abs=1e-9)


def test_spacing_heavy_stage_both_orders():
    print("spacing: the heavy stage is found wherever it sits")
    for stage in range(4):
        extra = [0.0] * 4
        extra[stage] = 2e-15
        errors = model.spacing_errors(extra, 100e-15)
        assert int(np.argmax(errors)) == (stage - 1) % 4


def device(role, kind, w, l, current, gm):
    return {"name": role, "kind": kind, "role": role, "w": w, "l": l, "id": current, "gm": gm}


def coefficients():
    return {"nmos": {"delvto": 0.004, "factuo": 0.005}, "pmos": {"delvto": 0.002, "factuo": 0.003}}


def test_device_sigma_pelgrom():
    print("mismatch: 4 mV um over 4 um2 at gm/Id 10 and 0.5% um over 4 um2")
    sigma = model.device_sigma(device("tail", "nmos", 4e-6, 1e-6, 1e-4, 1e-3), coefficients())
    assert sigma == pytest.approx(math.hypot(10 * 0.002, 0.0025), rel=1e-6)


def test_stage_sigma_of_known_cell():
    print("mismatch: one stage's sigma from its tail, loads and pair")
    devices = [device("pair", "nmos", 16e-6, 1e-6, 1e-4, 1e-3),
               device("load", "pmos", 4e-6, 1e-6, 1e-4, 1e-3),
               device("diode", "pmos", 4e-6, 1e-6, 1e-12, 1e-11),
               device("tail", "nmos", 4e-6, 1e-6, 2e-5, 2e-4),
               device("tune", "nmos", 4e-6, 1e-6, 2e-5, 2e-4)]
    devices[3]["units"] = 9
    tail_rel = math.sqrt(10) * 2e-5 * math.hypot(0.02, 0.0025) / 2e-4
    load_rel = math.hypot(0.01, 0.0015) / math.sqrt(2)
    offset = math.sqrt(2) * math.hypot(10 * 0.001, 0.00125) / 10
    expected = math.hypot(45 * math.hypot(tail_rel, load_rel), math.degrees(offset / 0.5))
    assert model.stage_sigma_deg(devices, coefficients(), 0.5) == pytest.approx(expected, rel=1e-6)
    assert model.spacing_sigma_deg(2.0) == pytest.approx(2.0 * math.sqrt(0.75))


def test_mismatch_coefficients_from_kit_file(tmp_path):
    print("mismatch: coefficients read from a kit file, a missing one fails")
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
                    ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    result = model.read_mismatch_coefficients(str(path))
    assert result["nmos"]["delvto"] == pytest.approx(0.0039)
    assert result["pmos"]["factuo"] == pytest.approx(0.0033)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(model.ModelError):
        model.read_mismatch_coefficients(str(path))


def test_garbled_device_record(tmp_path):
    print("mismatch: a garbled or short operating point record fails")
    path = tmp_path / "devices.txt"
    path.write_text("xm1 4.8e-05 2.5e-07 0.0002 0.0032\nxm3 1.1e-05 2e-07 oops 0.001\n")
    with pytest.raises(model.ModelError):
        model.read_devices(str(path))
    path.write_text("xm1 4.8e-05 2.5e-07 0.0002 0.0032\n")
    with pytest.raises(model.ModelError):
        model.read_devices(str(path))


def test_each_band_keeps_its_own_calibration(tmp_path):
    print("calibration: 100 fF in one band and 150 fF in the other, in both orders")
    for small, large in ((0, 1), (1, 0)):
        rows = model.read_dc(write_dc(str(tmp_path)))
        result = model.Ring(model.TailCurrent(rows), model.Swing(rows), model.read_d2c(write_d2c(str(tmp_path))))
        calibrate(result, lambda band, current: NODE_CAP if band == small else 1.5 * NODE_CAP)
        assert result.frequency(small, 0, 0.0) == pytest.approx(tail_current(small, 0, 0.0) * 2.5e12, rel=1e-6)
        assert result.frequency(large, 0, 0.0) == pytest.approx(tail_current(large, 0, 0.0) * 2.5e12 / 1.5, rel=1e-6)


def test_swing_law_of_known_ring(tmp_path):
    print("calibration: a ring whose swing grows as current to the power 0.3 is found, in both signs")
    for exponent in (0.3, -0.3):
        rows = model.read_dc(write_dc(str(tmp_path)))
        result = model.Ring(model.TailCurrent(rows), model.Swing(rows), model.read_d2c(write_d2c(str(tmp_path))))
        calibrate(result, lambda band, current: NODE_CAP, exponent=exponent)
        assert result.exponent[1] == pytest.approx(exponent, abs=1e-4)
        assert result.core_cap[1] == pytest.approx(NODE_CAP - CONVERTER_CAP, rel=1e-4)
        current = tail_current(1, 3, 0.4)
        expected = current / (8 * SWING * (current / model.REFERENCE_CURRENT) ** exponent * NODE_CAP)
        assert result.frequency(1, 3, 0.4) == pytest.approx(expected, rel=1e-4)


def test_uncalibrated_band_fails(tmp_path):
    print("calibration: a band without its own runs gives no frequency")
    rows = model.read_dc(write_dc(str(tmp_path)))
    result = model.Ring(model.TailCurrent(rows), model.Swing(rows), model.read_d2c(write_d2c(str(tmp_path))))
    runs = [(setting, tail_current(0, setting["code"], 0.0) * 2.5e12)
            for setting in model.CALIBRATIONS if setting["rng"] == 0]
    result.calibrate(0, runs)
    with pytest.raises(model.ModelError):
        result.frequency(1, 0, 0.0)


def test_one_calibration_run_fails(tmp_path):
    print("calibration: one run cannot give both the capacitance and the swing law")
    rows = model.read_dc(write_dc(str(tmp_path)))
    result = model.Ring(model.TailCurrent(rows), model.Swing(rows), model.read_d2c(write_d2c(str(tmp_path))))
    setting = model.CALIBRATIONS[0]
    with pytest.raises(model.ModelError):
        result.calibrate(setting["rng"], [(setting, 300e6)])


def test_phase_noise_scales_to_the_target():
    print("phase noise: 866 MHz reads 6.02 dB lower at 433 MHz, 216.5 MHz 6.02 dB higher")
    assert model.to_target_db(866e6) == pytest.approx(-6.0206, abs=1e-3)
    assert model.to_target_db(216.5e6) == pytest.approx(6.0206, abs=1e-3)
    assert model.to_target_db(433e6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.to_target_db(0.0)
