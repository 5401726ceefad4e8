# Bias noise bench tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias_noise  # noqa: E402

F0 = 433e6


def stepped_wave(weights, drift=0.0):
    """p0 - n0 of a ring whose frequency follows the bench's step schedule with the given df/dV."""
    stop = bias_noise.SETTLE_S + (2 * len(bias_noise.NODES) + 1) * bias_noise.WINDOW_S
    time = np.arange(0, stop, 2e-12)
    freq = np.full_like(time, F0) * (1 + drift * time / stop)
    for order, node in enumerate(bias_noise.NODES):
        rise = bias_noise.SETTLE_S + 2 * order * bias_noise.WINDOW_S
        step = bias_noise.STEPS_V[node] * weights[node]
        freq[(time >= rise) & (time < rise + bias_noise.WINDOW_S)] += step
        freq[(time >= rise + bias_noise.WINDOW_S) & (time < rise + 2 * bias_noise.WINDOW_S)] -= step
    phase = 2 * math.pi * np.cumsum(freq) * 2e-12
    return time, 0.4 * np.sin(phase)


def write_raw(path, frequencies, columns):
    names = ["frequency"] + list(columns)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, freq in enumerate(frequencies):
        lines.append(f" {point}\t{freq:.9e}")
        lines += [f"\t{columns[name][point]:.9e}" for name in columns]
    path.write_text("\n".join(lines) + "\n")


# Phase noise from frequency noise

def test_phase_noise_of_a_known_density():
    print("8.9 Hz/rtHz at 1 MHz is -104 dBc/Hz; twice that is 6 dB more")
    assert bias_noise.phase_noise_dbc(8.9) == pytest.approx(-104.03, abs=0.01)
    assert bias_noise.phase_noise_dbc(17.8) - bias_noise.phase_noise_dbc(8.9) == pytest.approx(6.02, abs=0.01)
    assert bias_noise.phase_noise_dbc(116) == pytest.approx(-81.7, abs=0.05)


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan")])
def test_phase_noise_refuses_a_bad_density(value):
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.phase_noise_dbc(value)


# Sensitivities from the stepped transient

@pytest.mark.parametrize("weights", [{"vbp": -3.2e9, "bus": -1.0e9, "vbt": 0.3e9},
                                     {"vbp": 1.0e9, "bus": -3.2e9, "vbt": -0.3e9}])
def test_sensitivities_of_known_steps(weights):
    print("df/dV of each node back from its own windows, sign included")
    time, diff = stepped_wave(weights)
    base, found = bias_noise.sensitivities(bias_noise.window_frequencies(time, diff))
    assert base == pytest.approx(F0, rel=1e-4)
    for node in bias_noise.NODES:
        assert found[node] == pytest.approx(weights[node], rel=0.01, abs=2e6)


def test_drifting_ring_gives_no_sensitivity():
    print("a ring drifting 0.5% over the steps is refused")
    time, diff = stepped_wave({"vbp": -3e9, "bus": -3e9, "vbt": -0.3e9}, drift=0.005)
    with pytest.raises(bias_noise.NoiseError, match="had not settled"):
        bias_noise.sensitivities(bias_noise.window_frequencies(time, diff))


def test_dead_ring_gives_no_window():
    time = np.linspace(0, 200e-9, 20001)
    diff = 0.01 * np.exp(-time / 20e-9)
    with pytest.raises(bias_noise.NoiseError, match="edges"):
        bias_noise.window_frequencies(time, diff)


def test_waveform_file_must_be_whole(tmp_path):
    with pytest.raises(bias_noise.NoiseError, match="missing"):
        bias_noise.load_wave(str(tmp_path / "none.dat"))
    (tmp_path / "bad.dat").write_text("time diff\n0 0.1\n1e-12 0.2x\n")
    with pytest.raises(bias_noise.NoiseError, match="unparsed"):
        bias_noise.load_wave(str(tmp_path / "bad.dat"))


# Noise record

def test_contributions_rank_devices_and_skip_their_parts(tmp_path):
    print("total 5 Hz/rtHz from devices of 4 and 3 Hz/rtHz, parts not counted twice")
    columns = {
        "onoise_spectrum": [7.0, 5.0],
        "onoise_n.xdut.xtune.xm7.nsg13_lv_pmos": [6.0, 4.0],
        "onoise_n.xdut.xtune.xm7.nsg13_lv_pmos_flicker": [6.0, 4.0],
        "onoise_r.xdut.xbias.xrb.r1": [3.5, 3.0],
        "onoise_r.xdut.xbias.xrb.r1_thermal": [3.5, 3.0],
    }
    write_raw(tmp_path / "noise.raw", [1e6, 1e7], columns)
    total, shares, sources = bias_noise.noise_at_offset(str(tmp_path / "noise.raw"))
    assert total == pytest.approx(7.0)
    assert sorted(sources.values()) == ["flicker", "thermal"]
    assert sorted(shares.values()) == pytest.approx([3.5, 6.0])
    assert {bias_noise.device_label(key) for key in shares} == {"xtune.xm7", "xbias.xrb"}


def test_block_totals_add_in_quadrature():
    print("3 and 4 Hz/rtHz in the tune stage make 5; the cells and the bench stand apart")
    shares = {"n.xdut.xtune.xm7.nsg13_lv_pmos": 3.0, "n.xdut.xtune.xm5.nsg13_lv_pmos": 4.0,
              "n.xdut.x0_static.xm3.nsg13_lv_pmos": 0.5, "riref": 0.25, "r.xdut.xbias.xrbus.r1": 2.0}
    blocks = bias_noise.block_totals(shares)
    assert blocks == pytest.approx({"tune": 5.0, "cells": 0.5, "bench": 0.25, "bias": 2.0})


def test_noise_record_without_the_offset_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", [1e5, 1e7], {"onoise_spectrum": [1.0, 1.0], "onoise_rin": [1.0, 1.0]})
    with pytest.raises(bias_noise.NoiseError, match="no point"):
        bias_noise.noise_at_offset(str(tmp_path / "noise.raw"))


def test_garbled_or_missing_noise_record_fails(tmp_path):
    with pytest.raises(bias_noise.NoiseError, match="missing"):
        bias_noise.read_raw(str(tmp_path / "none.raw"))
    (tmp_path / "garbled.raw").write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                                          "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
                                          "Values:\n 0\t1.0e6\n\tgarbage\n")
    with pytest.raises(bias_noise.NoiseError):
        bias_noise.read_raw(str(tmp_path / "garbled.raw"))


# Decks from the oscillator's netlist

def test_decks_follow_the_oscillator():
    print("shift sources on the core's bias inputs; static copy without converters")
    osc = open(os.path.join(ROOT, "spice", "cesro_osc.spice")).read()
    core = open(os.path.join(ROOT, "spice", "cesro_core.spice")).read()
    shifted = bias_noise.shifted_osc(osc, core)
    for node in bias_noise.NODES:
        assert f"eshift_{node} {node}_core {node} shift_{node} 0 1" in shifted
        assert f"{node}_core" in shifted.split("xcore")[1].split("\n")[0]
    static = bias_noise.static_osc(osc, core)
    assert "cesro_d2c" not in static and "cesro_core" not in static
    cells = [line for line in static.splitlines() if line.endswith("cesro_delay")]
    assert len(cells) == 4 and all(line.split()[1:3] == ["cm", "cm"] for line in cells)


def test_oscillator_without_a_core_fails():
    with pytest.raises(bias_noise.NoiseError, match="0 instances"):
        bias_noise.shifted_osc(".subckt cesro_osc a b\nr1 a b 1\n.ends\n", ".subckt cesro_core a\n.ends\n")


def test_command_needs_the_signoff_files(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "bias_noise.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
