# Phase noise estimate tests

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import cesro_noise  # noqa: E402
import bias_noise  # noqa: E402

F0 = 433e6
SWING = 0.45


def stepped_ring(weights, drift=0.0, step=2e-12):
    """p0 and n0 of a ring whose frequency follows the estimate's step schedule with the given sensitivities."""
    stop = cesro_noise.SETTLE_S + (2 * len(cesro_noise.NODES) + 1) * cesro_noise.WINDOW_S
    time = np.arange(0, stop, step)
    freq = np.full_like(time, F0) * (1 + drift * time / stop)
    for order, node in enumerate(cesro_noise.NODES):
        rise = cesro_noise.SETTLE_S + 2 * order * cesro_noise.WINDOW_S
        shift = cesro_noise.STEPS[node] * weights[node]
        freq[(time >= rise) & (time < rise + cesro_noise.WINDOW_S)] += shift
        freq[(time >= rise + cesro_noise.WINDOW_S) & (time < rise + 2 * cesro_noise.WINDOW_S)] -= shift
    phase = 2 * math.pi * np.cumsum(freq) * step
    return time, 1.0 + 0.5 * SWING * np.sin(phase), 1.0 - 0.5 * SWING * np.sin(phase)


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


def record(devices):
    """A noise record tuple (total, shares, largest part) of uncorrelated devices."""
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    return total, dict(devices), {key: "flicker" for key in devices}


# Impulse sensitivity

PERIOD = 1 / F0
CHARGE_SWING = 140e-15
TRUE_ISF = {"dc": 0.2, "first": 0.55, "second": 0.1, "third": 0.08}


def true_isf(phase, sign=1.0):
    """A node ISF with a DC term, odd harmonics that the cell's other node sees inverted, and an even one."""
    return sign * (TRUE_ISF["dc"] + TRUE_ISF["first"] * np.sin(2 * math.pi * phase + 0.3)
                   + TRUE_ISF["second"] * np.cos(4 * math.pi * phase)
                   + TRUE_ISF["third"] * np.sin(6 * math.pi * phase))


def pulsed_ring(isf=true_isf, charge=cesro_noise.ISF_CHARGE, drift=2e-4, wobble=0.0, schedule_period=None,
                curvature=0.0, drop_last=False, same_sign=False, step=4e-12):
    """p0 - n0 and the pulse current of a ring whose phase steps at each pulse by isf(x) q / q_max, x being the
    ring's own phase at the pulse, plus curvature times (q / q_max)^2, which does not change sign with q.

    The pairs are placed as the deck places them, each from the last rising crossing before it, on the
    period measured before the first. The ring drifts by a frequency offset and a quadratic term, and each
    step settles with a time constant of a fifth of a period. wobble adds a slow phase wander of that
    amplitude in radians, as a ring that has not settled would show."""
    offsets = cesro_noise.pair_offsets()
    used = PERIOD / (1 + drift) if schedule_period is None else schedule_period
    stop_first = 10e-9
    stop = stop_first + (len(offsets) * 7 + 2) * PERIOD
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * time / PERIOD * (1 + drift) + 2 * math.pi * drift * 20 * (time / stop) ** 2
    phase += wobble * np.sin(2 * math.pi * time / (2.3 * PERIOD))
    width = cesro_noise.ISF_HALF_WIDTH
    peak = charge / width
    current = np.zeros_like(time)

    def last_rise(moment):
        turns = math.floor(np.interp(moment, time, phase) / (2 * math.pi))
        return float(np.interp(2 * math.pi * turns, phase, time))

    centres = []
    pause = stop_first
    for index, (plus, minus) in enumerate(offsets):
        reference = last_rise(pause)
        for offset, sign in ((plus, 1), (minus, 1 if same_sign else -1)):
            if drop_last and index == len(offsets) - 1 and sign < 0:
                continue
            centre = reference + offset * used
            x = (np.interp(centre, time, phase) / (2 * math.pi)) % 1
            jump = isf(x) * sign * charge / CHARGE_SWING + curvature * (charge / CHARGE_SWING) ** 2
            after = time > centre
            phase[after] += jump * (1 - np.exp(-(time[after] - centre) / (0.2 * PERIOD)))
            current += sign * peak * np.clip(1 - np.abs(time - centre) / width, 0, None)
            centres.append(centre)
        wait = cesro_noise.ISF_PAUSE if index < len(offsets) - 1 else cesro_noise.ISF_TAIL
        pause = reference + (minus + wait) * used
    keep = time < pause
    return time[keep], np.sin(phase[keep]), current[keep], centres


def test_isf_of_a_known_ring():
    print("ISF of a node with DC 0.2, a first harmonic of 0.55, a second of 0.1 and a third of 0.08")
    time, diff, current, _ = pulsed_ring()
    found = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    odd = math.sqrt(2 * (TRUE_ISF["first"] ** 2 + TRUE_ISF["third"] ** 2))
    node = math.sqrt(TRUE_ISF["dc"] ** 2 + sum(TRUE_ISF[key] ** 2 for key in ("first", "second", "third")) / 2)
    assert found["period"] == pytest.approx(PERIOD * (1 - 2e-4), rel=1e-3)
    assert found["gamma_node"] == pytest.approx(node, rel=0.02)
    assert found["gamma_dc"] == pytest.approx(TRUE_ISF["dc"], rel=0.03)
    assert found["gamma_differential"] == pytest.approx(odd, rel=0.02)
    assert found["gamma_common"] == pytest.approx(math.sqrt(2) * TRUE_ISF["second"], rel=0.05)

    print("each sample lies on the ISF at its phase from the rising crossing, with its sign")
    assert np.allclose(found["node"], true_isf(found["phases"]), atol=0.02)
    assert min(found["phases"][0], 1 - found["phases"][0]) < 0.01


def test_isf_leaves_out_the_square_of_the_charge():
    print("a phase step that also grows with the charge squared gives the same ISF from each pair")
    time, diff, current, _ = pulsed_ring(curvature=5.0)
    found = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    assert np.allclose(found["node"], true_isf(found["phases"]), atol=0.02)
    assert found["gamma_dc"] == pytest.approx(TRUE_ISF["dc"], rel=0.03)


def test_isf_of_an_inverted_ring():
    print("an ISF of the opposite sign comes back with its DC term negative and the same magnitudes")
    time, diff, current, _ = pulsed_ring(isf=lambda x: true_isf(x, -1.0))
    found = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    assert found["gamma_dc"] == pytest.approx(-TRUE_ISF["dc"], rel=0.03)
    assert np.allclose(found["node"], true_isf(found["phases"], -1.0), atol=0.02)


def test_isf_follows_the_saved_charge():
    print("pulses of twice the charge step the phase twice as far and give the same ISF")
    time, diff, current, _ = pulsed_ring(charge=2 * cesro_noise.ISF_CHARGE)
    doubled = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    print("a node of twice the charge swing gives twice the ISF from the same steps")
    time, diff, current, _ = pulsed_ring()
    single = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    swung = cesro_noise.impulse_sensitivity(time, diff, current, 2 * CHARGE_SWING, 5e-9)
    assert doubled["gamma_node"] == pytest.approx(single["gamma_node"], rel=0.02)
    assert swung["gamma_node"] == pytest.approx(2 * single["gamma_node"], rel=1e-9)


def test_isf_needs_every_pulse():
    print("a pulse too few, two of one sign in a row, or a pulse cut off at the end fail")
    time, diff, current, _ = pulsed_ring(drop_last=True)
    with pytest.raises(cesro_noise.NoiseError, match="15 charge pulses"):
        cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    time, diff, current, _ = pulsed_ring(same_sign=True)
    with pytest.raises(cesro_noise.NoiseError, match="alternate in sign"):
        cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    time, diff, current, centres = pulsed_ring()
    cut = time < centres[-1]
    with pytest.raises(cesro_noise.NoiseError, match="runs off"):
        cesro_noise.impulse_sensitivity(time[cut], diff[cut], current[cut], CHARGE_SWING, 5e-9)


def test_isf_refuses_an_unsettled_or_misplaced_run():
    print("crossings that wander by 5 ps, pulses placed on a period 12% off, or a glitch of two crossings fail")
    print("pulses placed on a period 1% off still spread over the cycle and give the ISF")
    time, diff, current, _ = pulsed_ring(schedule_period=1.01 * PERIOD)
    found = cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    assert found["gamma_differential"] == pytest.approx(math.sqrt(2 * (TRUE_ISF["first"] ** 2 + TRUE_ISF["third"] ** 2)),
                                                        rel=0.03)
    time, diff, current, _ = pulsed_ring(wobble=2 * math.pi * 5e-12 / PERIOD)
    with pytest.raises(cesro_noise.NoiseError, match="not settled"):
        cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    time, diff, current, _ = pulsed_ring(schedule_period=1.12 * PERIOD)
    with pytest.raises(cesro_noise.NoiseError, match="without a sample|apart in phase|settled crossings"):
        cesro_noise.impulse_sensitivity(time, diff, current, CHARGE_SWING, 5e-9)
    time, diff, current, _ = pulsed_ring()
    garbled = diff.copy()
    garbled[len(garbled) // 2:len(garbled) // 2 + 3] = [0.5, -0.5, 0.5]
    with pytest.raises(cesro_noise.NoiseError, match="not evenly spaced"):
        cesro_noise.impulse_sensitivity(time, garbled, current, CHARGE_SWING, 5e-9)


def test_pulse_lines_follow_the_schedule():
    print("eight pairs of triangles of +10 fC and 3 periods later -10 fC, each 1/8 of a period later in the cycle")
    offsets = cesro_noise.pair_offsets()
    assert len(offsets) == 8 and offsets[0] == (3.0, 6.0)
    assert offsets[3][0] - offsets[2][0] == pytest.approx(0.125) and offsets[3][1] - offsets[3][0] == 3
    lines = cesro_noise.pulse_lines(152e-9)
    assert lines[0] == "stop when time = 1.52e-07" and lines[-1] == "resume"
    assert lines.count("resume") == 8 and lines.count("alter @vshift_isf[pwl] = pulse") == 8
    assert lines.count("meas tran isf_ref when ring=0 rise=last") == 8
    peak = cesro_noise.ISF_CHARGE / cesro_noise.ISF_HALF_WIDTH
    levels = [float(line.split("=")[1]) for line in lines if line.startswith("let pulse[") and "isf_ref" not in line]
    assert levels[:8] == [0.0, 0.0, 0.0, pytest.approx(peak), 0.0, 0.0, pytest.approx(-peak), 0.0]
    assert sum("isf_ref + 3 * period" in line for line in lines) == 3
    assert sum("isf_ref + 6.875 * period" in line for line in lines) == 3


def test_white_noise_of_known_cells():
    print("4 cells of 1e-23 A^2/Hz through a differential ISF of 1 with 100 fC: -102.95 dBc/Hz at 1 MHz")
    value = cesro_noise.white_phase_noise(1.0, 1e-23, 0.0, 5e-23, 100e-15)
    assert value == pytest.approx(-102.95, abs=0.01)
    assert cesro_noise.white_phase_noise(2.0, 1e-23, 0.0, 5e-23, 100e-15) - value == pytest.approx(6.02, abs=0.01)
    assert cesro_noise.white_phase_noise(1.0, 1e-23, 1.0, 1e-23, 100e-15) - value == pytest.approx(3.01, abs=0.01)
    assert cesro_noise.white_phase_noise(1.0, 1e-23, 0.0, 0.0, 200e-15) - value == pytest.approx(-6.02, abs=0.01)
    assert cesro_noise.white_phase_noise(1.0, 1e-23, 0.0, 0.0, 100e-15, offset=2e6) - value \
        == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("terms", [(1.0, 0.0, 0.1, 1e-23, 1e-13), (1.0, -1e-23, 0.1, 1e-23, 1e-13),
                                   (1.0, 1e-23, 0.1, 1e-23, 0.0), (float("nan"), 1e-23, 0.1, 1e-23, 1e-13),
                                   (1.0, 1e-23, -0.1, 1e-23, 1e-13)])
def test_white_noise_refuses_bad_inputs(terms):
    with pytest.raises(cesro_noise.NoiseError):
        cesro_noise.white_phase_noise(*terms)


def test_node_capacitance_from_its_impedance():
    print("1 kohm in parallel with 300 fF gives 300 fF back at the carrier")
    omega = 2 * math.pi * F0
    impedance = 1 / (1e-3 + 1j * omega * 300e-15)
    assert cesro_noise.node_capacitance(impedance, F0) == pytest.approx(300e-15, rel=1e-9)
    with pytest.raises(cesro_noise.NoiseError, match="not capacitive"):
        cesro_noise.node_capacitance(1 / (1e-3 - 1j * omega * 300e-15), F0)


# Sensitivities and their weighting

@pytest.mark.parametrize("weights", [{"vbp": -3.2e9, "bus": -1.0e9, "vbt": 0.3e9, "cell": -2.0e11},
                                     {"vbp": 1.0e9, "bus": -3.2e9, "vbt": -0.3e9, "cell": 2.0e11}])
def test_sensitivities_of_a_known_ring(weights):
    print("each input's df back from its own windows, sign included, and the swing of the ring")
    time, p0, n0 = stepped_ring(weights)
    freqs = bias_noise.window_frequencies(time, p0 - n0, len(cesro_noise.NODES), cesro_noise.SETTLE_S,
                                          cesro_noise.WINDOW_S, cesro_noise.SKIP_S)
    base, found = bias_noise.sensitivities(freqs, cesro_noise.NODES, cesro_noise.STEPS)
    assert base == pytest.approx(F0, rel=1e-4)
    for node in cesro_noise.NODES:
        assert found[node] == pytest.approx(weights[node], rel=0.02)
    assert cesro_noise.swing(time, p0, time[-1] - 5e-9, time[-1]) == pytest.approx(SWING, rel=1e-3)


def stepped_inputs(reach, step=10e-12):
    """Core-side bias inputs that follow the step schedule, each reaching the core by its own fraction, with ripple."""
    stop = cesro_noise.SETTLE_S + (2 * len(cesro_noise.NODES) + 1) * cesro_noise.WINDOW_S
    time = np.arange(0, stop, step)
    inputs = {}
    for order, node in enumerate(bias_noise.NODES):
        rise = cesro_noise.SETTLE_S + 2 * order * cesro_noise.WINDOW_S
        shift = reach[node] * cesro_noise.STEPS[node]
        value = 0.5 + 0.5e-3 * np.sin(2 * math.pi * 2 * F0 * time)
        value[(time >= rise) & (time < rise + cesro_noise.WINDOW_S)] += shift
        value[(time >= rise + cesro_noise.WINDOW_S) & (time < rise + 2 * cesro_noise.WINDOW_S)] -= shift
        inputs[node] = value
    return time, inputs


def test_applied_steps_of_known_inputs():
    print("steps at the core: vbp whole, bus at 80% and vbt at 90% of their shifts")
    reach = {"vbp": 1.0, "bus": 0.8, "vbt": 0.9}
    time, inputs = stepped_inputs(reach)
    steps = cesro_noise.applied_steps(time, inputs)
    for node in bias_noise.NODES:
        assert steps[node] == pytest.approx(reach[node] * cesro_noise.STEPS[node], rel=0.02)


@pytest.mark.parametrize("reach", [-1.0, 0.0, 2.0])
def test_applied_steps_refuse_a_wrong_step(reach):
    print("steps at the core: a step of the wrong sign, none or twice the shift fails")
    time, inputs = stepped_inputs({"vbp": 1.0, "bus": reach, "vbt": 1.0})
    with pytest.raises(cesro_noise.NoiseError, match="bus step"):
        cesro_noise.applied_steps(time, inputs)


def test_applied_steps_need_samples():
    time, inputs = stepped_inputs({"vbp": 1.0, "bus": 1.0, "vbt": 1.0})
    short = time < cesro_noise.SETTLE_S + 3 * cesro_noise.WINDOW_S
    with pytest.raises(cesro_noise.NoiseError, match="no samples of bus"):
        cesro_noise.applied_steps(time[short], {node: value[short] for node, value in inputs.items()})


def test_drifting_ring_is_refused():
    time, p0, n0 = stepped_ring({"vbp": -3e9, "bus": -3e9, "vbt": -0.3e9, "cell": 1e11}, drift=0.005)
    freqs = bias_noise.window_frequencies(time, p0 - n0, len(cesro_noise.NODES), cesro_noise.SETTLE_S,
                                          cesro_noise.WINDOW_S, cesro_noise.SKIP_S)
    with pytest.raises(cesro_noise.NoiseError, match="had not settled"):
        bias_noise.sensitivities(freqs, cesro_noise.NODES, cesro_noise.STEPS)


def test_stage_weight_of_a_known_current():
    print("1 pA into each output of a stage moves the ring as the measured current into both outputs")
    sensitivity = -2.0e11
    common = 1200 + 30j
    voltage_sum = common * 2e-12
    assert cesro_noise.stage_weight(sensitivity, common) * abs(voltage_sum) == pytest.approx(sensitivity * 1e-12)
    print("1 pA into one output alone moves it half as much")
    assert cesro_noise.stage_weight(sensitivity, common) * abs(common * 1e-12) == pytest.approx(sensitivity * 0.5e-12)
    with pytest.raises(cesro_noise.NoiseError):
        cesro_noise.stage_weight(sensitivity, 0)


def test_bias_weights_keep_their_signs():
    print("the weighted sum of the bias nodes carries each sensitivity with its own sign")
    deck = cesro_noise.noise_deck("/root", "header.spice", "cells.spice", {"rng": 1, "code": 4, "vt": -0.2},
                                  {"vbp": -3.2e9, "bus": 1.5e9, "vbt": -2.5e8}, F0, {"p0": 30e-15, "n0": 31e-15})
    total = next(line for line in deck.splitlines() if line.startswith("esum "))
    assert "(-3.2e+09)*v(xdut.vbp)" in total and "(1.5e+09)*v(xdut.bus)" in total
    assert "(-2.5e+08)*v(xdut.vbt)" in total
    assert ".param code=4 rng=1 vt=-0.2" in deck


# Decks

def test_decks_follow_the_oscillator():
    print("the shift copy injects the same current into both outputs of the first cell, and pulses into p0 alone")
    osc = open(os.path.join(ROOT, "spice", "cesro_osc.spice")).read()
    core = open(os.path.join(ROOT, "spice", "cesro_core.spice")).read()
    shifted = cesro_noise.ring_shift_osc(osc, core)
    lines = shifted.splitlines()
    assert lines[0].endswith("shift_vbp shift_bus shift_vbt shift_cell shift_isf")
    assert "bshift_cell_p 0 p0 i=v(shift_cell)" in lines and "bshift_cell_n 0 n0 i=v(shift_cell)" in lines
    assert [line for line in lines if "shift_isf)" in line] == ["bshift_isf 0 p0 i=v(shift_isf)"]
    assert lines[-1] == ".ends cesro_osc_shift"

    print("each bias shift sits in series with the core's input, its plus side on the core")
    for node in ("vbp", "bus", "vbt"):
        assert f"eshift_{node} {node}_core {node} shift_{node} 0 1" in lines
        assert sum(f" {node}_core " in f" {line} " for line in lines) == 2
    core = next(line for line in lines if line.endswith(" cesro_core"))
    assert " vbp_core bus_core vbt_core " in core
    assert not any(line.startswith(("bshift_vbp", "bshift_bus", "bshift_vbt")) for line in lines)

    print("the lone stages sit on quiet copies only, so the bias noise is counted once")
    deck = cesro_noise.noise_deck("/root", "h", "c", {"rng": 1, "code": 4, "vt": 0}, {"vbp": 1, "bus": 1, "vbt": 1},
                                  F0, {"p0": 30e-15, "n0": 31e-15})
    stages = [line for line in deck.splitlines() if line.startswith(("xstage", "xconv"))]
    assert len(stages) == 3
    assert not any("xdut" in line or " vbp " in line or " bus " in line for line in stages)
    assert deck.count("setplot previous") == 4
    assert "noise v(diff) vin dec 1 4.33e+08 4.33e+09 1" in deck and "noise v(stage) vin dec 1 4.33e+08" in deck
    assert "ac lin 1 1e+06 1e+06" in deck and "ac lin 1 4.33e+08 4.33e+08" in deck


def test_wiring_of_the_extracted_core():
    netlist = (".subckt cesro_delay a b\n.ends\n.subckt cesro_core p0 n0 vdd vss\nCw0 p0 vss 20f\n"
               "Cw1 p0 n0 1e-15\nCw2 n0 vss 3e-14\nX1 p0 n0 vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    caps = cesro_noise.wiring_caps(netlist.replace("20f", "2e-14"))
    assert caps == pytest.approx({"p0": 21e-15, "n0": 31e-15})
    with pytest.raises(cesro_noise.NoiseError, match="unparsed"):
        cesro_noise.wiring_caps(netlist)


def test_schematic_core_has_no_wiring():
    core = open(os.path.join(ROOT, "spice", "cesro_core.spice")).read()
    with pytest.raises(cesro_noise.NoiseError, match="no extracted capacitance"):
        cesro_noise.wiring_caps(core)


# Breakdown and ranking

def test_breakdown_of_known_records():
    print("3 and 4 Hz/rtHz of bias terms, 3 and 4 Hz/rtHz of stage terms: -106.0 dBc/Hz before the white part")
    bias = record({"r.xdut.xbias.xrbus.r1": 3.0, "n.xdut.xtune.xm5.nsg13_lv_pmos": 4.0})
    stage = record({"n.xstage0.xm3.nsg13_lv_pmos": 3e-8, "n.xstage0.xmf0.nsg13_lv_nmos": 4e-8})
    total, sources = cesro_noise.breakdown(bias, stage, 1e8, -200.0)
    assert total == pytest.approx(-106.02, abs=0.01)
    assert sources["bus_resistor"] == pytest.approx(-113.47, abs=0.01)
    assert sources["tune"] == pytest.approx(-110.97, abs=0.01)
    assert sources["ring_loads"] == pytest.approx(-113.47, abs=0.01)
    assert sources["ring_tail"] == pytest.approx(-110.97, abs=0.01)
    assert cesro_noise.combine_dbc(list(sources.values())) == pytest.approx(total, abs=0.01)

    print("twice the stage scale is 6 dB more from the ring devices only")
    _, doubled = cesro_noise.breakdown(bias, stage, 2e8, -200.0)
    assert doubled["ring_loads"] - sources["ring_loads"] == pytest.approx(6.02, abs=0.01)
    assert doubled["tune"] == pytest.approx(sources["tune"])


def test_white_part_adds_in_power():
    bias = record({"r.xdut.xbias.xrbus.r1": 7.071})
    stage = record({"n.xstage0.xm3.nsg13_lv_pmos": 1e-12})
    total, sources = cesro_noise.breakdown(bias, stage, 1.0, -106.02)
    assert total == pytest.approx(-103.01, abs=0.02)
    assert sources["ring_white"] == -106.02


def test_record_that_does_not_add_up_fails():
    print("device shares that miss the record's total by more than 2% fail")
    bias = (5.5, {"r.xdut.xbias.xrbus.r1": 3.0, "n.xdut.xtune.xm5.nsg13_lv_pmos": 4.0}, {})
    stage = record({"n.xstage0.xm3.nsg13_lv_pmos": 3e-8})
    with pytest.raises(cesro_noise.NoiseError, match="add to"):
        cesro_noise.breakdown(bias, stage, 1e8, -120.0)


@pytest.mark.parametrize("label, group", [
    ("xbias.xrbus", "bus_resistor"), ("xbias.xm5", "vref"), ("xbias.xr2", "vref"), ("xbias.xr3", "vref"), ("xbias.xm8", "bus"),
    ("xbias.xmplate", "bus"), ("xbias.xrtail", "vbtail"), ("xreplica.xm3", "vbp_replica"),
    ("xreplica.xrf", "vbp_replica"), ("xtune.xm5", "tune"), ("xctrl.xm23", "control"),
    ("xstage0.xm3", "ring_loads"), ("xstage0.xr2", "ring_loads"), ("xstage1.xm1", "ring_pair"),
    ("x2_static.xml40", "ring_tail"), ("xstage0.xst", "ring_tail"), ("xstage0.xm9", "ring_other"),
    ("xconv0.xm1", "converter"), ("riref", "bench")])
def test_device_groups(label, group):
    assert cesro_noise.group_of(label) == group


@pytest.mark.parametrize("order", [("ring_loads", "tune"), ("tune", "ring_loads")])
def test_ranking_in_both_orders(order):
    print("the larger source comes first whatever the order of the dict")
    values = {"ring_loads": -104.0, "tune": -110.5}
    sources = {name: values[name] for name in order}
    assert [name for name, _ in cesro_noise.ranked(sources)] == ["ring_loads", "tune"]


# Missing or garbled inputs

def test_missing_or_garbled_impedance_fails(tmp_path):
    with pytest.raises(cesro_noise.NoiseError, match="missing"):
        cesro_noise.read_impedance(str(tmp_path / "none.txt"), (1e6, F0))
    (tmp_path / "short.txt").write_text("1079 -3.1 98.6 -0.19\n")
    with pytest.raises(cesro_noise.NoiseError, match="rows"):
        cesro_noise.read_impedance(str(tmp_path / "short.txt"), (1e6, F0))
    (tmp_path / "garbled.txt").write_text("1079 -3.1 98.6 -0.19\n494.6 -494.4 59.8 x\n")
    with pytest.raises(cesro_noise.NoiseError, match="unparsed"):
        cesro_noise.read_impedance(str(tmp_path / "garbled.txt"), (1e6, F0))
    (tmp_path / "good.txt").write_text("1079 -3.1 98.6 -0.19\n494.6 -494.4 59.8 -60.6\n")
    own, other = cesro_noise.read_impedance(str(tmp_path / "good.txt"), (1e6, F0))[F0]
    assert own == complex(494.6, -494.4) and other == complex(59.8, -60.6)


def test_missing_or_garbled_noise_record_fails(tmp_path):
    with pytest.raises(cesro_noise.NoiseError, match="missing"):
        bias_noise.noise_at_offset(str(tmp_path / "none.raw"), F0)
    write_raw(tmp_path / "far.raw", [1e6, 1e7], {"onoise_spectrum": [1.0, 1.0], "onoise_rin": [1.0, 1.0]})
    with pytest.raises(cesro_noise.NoiseError, match="no point"):
        bias_noise.noise_at_offset(str(tmp_path / "far.raw"), F0)
    (tmp_path / "garbled.raw").write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                                          "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
                                          "Values:\n 0\t4.33e8\n\tgarbage\n")
    with pytest.raises(cesro_noise.NoiseError):
        bias_noise.noise_at_offset(str(tmp_path / "garbled.raw"), F0)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(cesro_noise.NoiseError, match="missing"):
        bias_noise.load_wave(str(tmp_path / "none.dat"), ("p0", "n0"))
    (tmp_path / "diff.dat").write_text("time diff\n" + "".join(f"{k}e-12 0.1\n" for k in range(200)))
    with pytest.raises(cesro_noise.NoiseError, match="header"):
        bias_noise.load_wave(str(tmp_path / "diff.dat"), ("p0", "n0"))
    (tmp_path / "bad.dat").write_text("time p0 n0\n0 1.0 1.0\n1e-12 1.1 0.9x\n")
    with pytest.raises(cesro_noise.NoiseError, match="unparsed"):
        bias_noise.load_wave(str(tmp_path / "bad.dat"), ("p0", "n0"))


def test_swing_needs_samples():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(cesro_noise.NoiseError, match="no samples"):
        cesro_noise.swing(time, np.sin(time), 20e-9, 30e-9)
