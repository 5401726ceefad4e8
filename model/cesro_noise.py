# CESRO phase noise estimate

import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bias_noise  # noqa: E402
from bias_noise import NoiseError  # noqa: E402,F401

OFFSET_HZ = 1e6
STAGES = 4
CELL = "cell"
NODES = bias_noise.NODES + (CELL,)
STEPS = dict(bias_noise.STEPS_V, **{CELL: 20e-6})
SETTLE_S = 62e-9
WINDOW_S = 10e-9
SKIP_S = 2.5e-9
# Step at most 80 ps: against 40 ps it moved the frequency by 0.4% and the phase noise by 0.03 dB at
# ss_hot, in 60% of the CPU time
MAX_STEP_S = 80e-12
COPIED = ("vbp", "bus", "vbt", "on0", "on1", "on2", "on4", "en_d")
CONVERTER_LOAD_F = 12e-15
LABEL = "phase noise"

# Device groups of the breakdown
RING_LOADS = ("xm3", "xm4", "xm5", "xm6", "xr1", "xr2")
RING_PAIR = ("xm1", "xm2")
RING_TAIL = ("xmf", "xml", "xmt", "xsf", "xsl", "xst")
VREF_DEVICES = ("xr2", "xr3", "xm26", "xm5", "xm6")
VBTAIL_DEVICES = ("xm9", "xmtail", "xrtail", "xctail0", "xctail1")
BUS_RESISTOR = "xrbus"
STAGE_INSTANCES = ("xstage0", "xstage1")
CONVERTER_INSTANCE = "xconv0"


# Deck text

def ring_shift_osc(osc_text, core_text):
    """The bias shift copy of cesro_osc with one more source, a current into both outputs of the first cell."""
    lines = bias_noise.shifted_osc(osc_text, core_text).splitlines()
    lines[0] += f" shift_{CELL}"
    lines[-1:-1] = [f"bshift_{CELL}_p 0 p0 i=v(shift_{CELL})", f"bshift_{CELL}_n 0 n0 i=v(shift_{CELL})"]
    return "\n".join(lines) + "\n"


def sensitivity_deck(root, header, netlist, setting):
    stop = SETTLE_S + (2 * len(NODES) + 1) * WINDOW_S
    lines = ["CESRO phase noise: frequency against the bias inputs and the first cell's output current"]
    lines += bias_noise.includes(root, header, netlist, core=False)
    lines += [".include osc_shift.spice", bias_noise.setting_params(setting),
              f".include {root}/benches/osc_loads.spice", f".include {root}/benches/harness.spice"]
    lines += bias_noise.step_sources(NODES, STEPS, SETTLE_S, WINDOW_S)
    lines += ["xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 "
              + " ".join(f"shift_{node}" for node in NODES) + " cesro_osc_shift",
              f".tran 20p {stop:.4g} 0 {MAX_STEP_S:.4g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8",
              "save xdut.p0 xdut.n0 " + " ".join(f"xdut.{node}_core" for node in bias_noise.NODES), "run",
              "let p0 = v(xdut.p0)", "let n0 = v(xdut.n0)"]
    lines += [f"let {node} = v(xdut.{node}_core)" for node in bias_noise.NODES]
    lines += ["wrdata ring.dat p0 n0 " + " ".join(bias_noise.NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_lines(wiring):
    """Two cells and a converter on noiseless copies of the bias and control nodes, the first cell's outputs probed."""
    lines = []
    for node in COPIED:
        lines += [f"ecopy_{node} {node}_copy 0 vol='v(xdut.{node})'",
                  f"rcopy_{node} {node}_copy {node}_quiet 1k", f"ccopy_{node} {node}_quiet 0 1"]
    bias = " ".join(f"{node}_quiet" for node in ("vbp", "bus", "vbt", "on0", "on1", "on2", "on4"))
    lines += [f"xstage0 cm cm p0s n0s {bias} 0 0 vdd 0 cesro_delay",
              f"xstage1 p0s n0s p1s n1s {bias} 0 0 vdd 0 cesro_delay",
              f"{CONVERTER_INSTANCE} p0s n0s cs0 cs4 en en_d_quiet vdd 0 cesro_d2c",
              f"cconv0 cs0 0 {CONVERTER_LOAD_F:.4g}", f"cconv4 cs4 0 {CONVERTER_LOAD_F:.4g}",
              f"cwire_p p0s 0 {wiring['p0']:.6g}", f"cwire_n n0s 0 {wiring['n0']:.6g}",
              "iprobe 0 p0s dc 0 ac 1"]
    return lines


def noise_deck(root, header, netlist, setting, weights, frequency, wiring):
    """One run: the stage's impedance, then .noise of the weighted bias nodes, the stage's outputs and one node."""
    total = " + ".join(f"({weights[node]:.6g})*v(xdut.{node})" for node in bias_noise.NODES)
    lines = ["CESRO phase noise: static oscillator and a lone ring stage"]
    lines += bias_noise.includes(root, header, netlist, core=False)
    lines += [".include osc_static.spice", bias_noise.setting_params(setting),
              f".include {root}/benches/harness_dc.spice", f"vcm cm 0 {{vdd-{bias_noise.COMMON_MODE_DROP}}}",
              "xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cm cesro_osc_static"]
    lines += stage_lines(wiring)
    lines += [f"esum sum 0 vol='{total}'", "estage stage 0 vol='v(p0s)+v(n0s)'",
              "vin noise_in 0 dc 0 ac 1", "rin noise_in 0 1k",
              ".control", "set num_threads=1", "op"]

    # Run one ac point at a time and copy each complex value to a scalar, which echo can print
    for point, at in enumerate((OFFSET_HZ, frequency)):
        lines.append(f"ac lin 1 {at:.6g} {at:.6g}")
        names = []
        for node in ("p0s", "n0s"):
            for kind in ("real", "imag"):
                names.append(f"z_{node}_{kind}")
                lines.append(f"let {names[-1]} = {kind}(v({node}))")
        redirect = ">" if point == 0 else ">>"
        lines.append("echo \"" + " ".join(f"$&{name}" for name in names) + f"\" {redirect} impedance.txt")

    lines.append("set filetype=ascii")
    runs = [("v(sum)", OFFSET_HZ, "noise_bias.raw"), ("v(stage)", OFFSET_HZ, "noise_stage.raw"),
            ("v(p0s)", frequency, "noise_node.raw")]

    # Write the spectral density plot, the one before the integrated noise that each run leaves current
    for output, start, record in runs:
        lines += [f"noise {output} vin dec 1 {start:.6g} {10 * start:.6g} 1", "setplot previous",
                  f"write {record} all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Inputs from the netlist and the runs

def wiring_caps(netlist_text, nodes=("p0", "n0")):
    """Extracted capacitance on each ring node of cesro_core, every capacitor on the net counted."""
    _, body = bias_noise.subckt(netlist_text, "cesro_core")
    totals = {}
    for line in body:
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NoiseError(f"capacitor line with {len(fields)} fields: {line}")
        try:
            farads = float(fields[3])
        except ValueError:
            raise NoiseError(f"unparsed capacitor value: {line}") from None
        for net in set(fields[1:3]):
            totals[net] = totals.get(net, 0.0) + farads
    missing = [node for node in nodes if totals.get(node, 0.0) <= 0]
    if missing:
        raise NoiseError(f"no extracted capacitance on {', '.join(missing)}; the netlist holds no extracted core")
    return {node: totals[node] for node in nodes}


def read_impedance(path, frequencies):
    """Complex voltages of the first stage's outputs for 1 A into p0s, at 1 MHz and at the carrier."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) != len(frequencies) or any(len(row) != 4 for row in rows):
        raise NoiseError(f"{path}: expected {len(frequencies)} rows of 4 values")
    try:
        values = [[float(field) for field in row] for row in rows]
    except ValueError:
        raise NoiseError(f"{path}: unparsed value") from None
    result = {}
    for frequency, (pr, pi, nr, ni) in zip(frequencies, values):
        own, other = complex(pr, pi), complex(nr, ni)
        if not all(map(math.isfinite, (pr, pi, nr, ni))) or abs(own) == 0:
            raise NoiseError(f"{path}: no impedance at {frequency:g} Hz")
        result[frequency] = (own, other)
    return result


def node_capacitance(own, frequency):
    """Capacitance of a node from its driving-point impedance at one frequency."""
    susceptance = (1 / own).imag
    if susceptance <= 0:
        raise NoiseError(f"node admittance at {frequency:g} Hz is not capacitive")
    return susceptance / (2 * math.pi * frequency)


def swing(time, value, start, end):
    window = (time >= start) & (time <= end)
    if window.sum() < 10:
        raise NoiseError(f"no samples from {start * 1e9:.0f} to {end * 1e9:.0f} ns")
    return float(value[window].max() - value[window].min())


def applied_steps(time, inputs):
    return bias_noise.applied_steps(time, inputs, SETTLE_S, WINDOW_S, SKIP_S)


# Conversions

def gamma_rms(stages=STAGES):
    """rms of the impulse sensitivity function of a ring of equal stages."""
    return math.sqrt(2 * math.pi ** 2 / 3) / stages ** 1.5


def isf_phase_noise(current_density, nodes, capacitance, amplitude, stages=STAGES, offset=OFFSET_HZ):
    """dBc/Hz of white node currents through the ring's ISF: current_density in A^2/Hz at each of the nodes."""
    charge = capacitance * amplitude
    if current_density <= 0 or charge <= 0 or not math.isfinite(current_density * charge):
        raise NoiseError(f"node noise {current_density} A^2/Hz with {charge} C of charge swing")
    value = gamma_rms(stages) ** 2 * nodes * current_density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2)
    return 10 * math.log10(value)


def stage_weight(cell_sensitivity, common_impedance):
    """Hz per volt of v(p)+v(n) of one static stage.

    A current into one output moves the frequency by half as much as the same current into both, so the
    frequency follows cell_sensitivity / 2 times i(p)+i(n), and v(p)+v(n) is common_impedance times that sum.
    """
    if common_impedance == 0:
        raise NoiseError("no common-mode impedance at the stage's outputs")
    return cell_sensitivity / (2 * abs(common_impedance))


def group_of(label):
    """Source of the breakdown that a device of the noise runs belongs to."""
    first, _, rest = label.partition(".")
    device = rest.split(".")[0]
    if first in STAGE_INSTANCES or first.endswith("_static"):
        if device in RING_LOADS:
            return "ring_loads"
        if device in RING_PAIR:
            return "ring_pair"
        if device.startswith(RING_TAIL):
            return "ring_tail"
        return "ring_other"
    if first == CONVERTER_INSTANCE:
        return "converter"
    if first == "xbias":
        if device == BUS_RESISTOR:
            return "bus_resistor"
        if device in VREF_DEVICES:
            return "vref"
        if device in VBTAIL_DEVICES:
            return "vbtail"
        return "bus"
    return {"xreplica": "vbp_replica", "xtune": "tune", "xctrl": "control"}.get(first, "bench")


def grouped(shares, scale=1.0):
    """Root-sum-square of scaled device shares in each source group."""
    groups = {}
    for key, value in shares.items():
        group = group_of(bias_noise.device_label(key))
        groups[group] = groups.get(group, 0.0) + (scale * value) ** 2
    return {group: math.sqrt(total) for group, total in groups.items()}


def check_sum(total, shares, record):
    """The device shares of a noise record must add up to its total in power."""
    added = math.sqrt(sum(value ** 2 for value in shares.values()))
    if total <= 0 or abs(added - total) > 0.02 * total:
        raise NoiseError(f"{record}: device shares add to {added:.4g}, total {total:.4g}")


def combine_dbc(values):
    """Sum of independent sources given in dBc/Hz."""
    if not values:
        raise NoiseError("no sources to add")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def ranked(sources):
    return sorted(sources.items(), key=lambda item: item[1], reverse=True)


def breakdown(bias_record, stage_record, stage_scale, white_dbc):
    """Each source alone in dBc/Hz and the total; the stage record scaled to frequency noise of every cell."""
    bias_total, bias_shares, _ = bias_record
    stage_total, stage_shares, _ = stage_record
    check_sum(bias_total, bias_shares, "noise_bias.raw")
    check_sum(stage_total, stage_shares, "noise_stage.raw")
    hertz = {}
    for part in (grouped(bias_shares), grouped(stage_shares, stage_scale)):
        for group, value in part.items():
            hertz[group] = math.sqrt(hertz.get(group, 0.0) ** 2 + value ** 2)
    sources = {group: bias_noise.phase_noise_dbc(value) for group, value in hertz.items() if value > 0}
    sources["ring_white"] = white_dbc
    frequency_noise = math.hypot(bias_total, stage_scale * stage_total)
    total = combine_dbc([bias_noise.phase_noise_dbc(frequency_noise), white_dbc])
    return total, sources


# Runs

def simulate(folder, deck, text):
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bias_noise.simulate(folder, deck, text, LABEL)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"{LABEL}: {deck} took {used:.1f} CPU seconds", flush=True)


def estimate(folder, root, header, netlist, setting):
    """Phase noise at 1 MHz from the carrier at one setting, with each source alone, estimated from .noise."""
    osc = open(os.path.join(root, "spice", "cesro_osc.spice")).read()
    core = open(os.path.join(root, "spice", "cesro_core.spice")).read()
    wiring = wiring_caps(open(netlist).read())
    bias_noise.spiceinit(folder)
    with open(os.path.join(folder, "osc_shift.spice"), "w") as handle:
        handle.write(ring_shift_osc(osc, core))
    with open(os.path.join(folder, "osc_static.spice"), "w") as handle:
        handle.write(bias_noise.static_osc(osc, core))
    print(f"{LABEL}: estimate from .noise at the static operating point, since ngspice has no periodic noise "
          f"analysis and its devices are silent in transient", flush=True)

    # Measure the frequency's sensitivities in the running ring
    simulate(folder, "sensitivity.sp", sensitivity_deck(root, header, netlist, setting))
    time, p0, n0, *inputs = bias_noise.load_wave(os.path.join(folder, "ring.dat"),
                                                 ("p0", "n0") + bias_noise.NODES)
    steps = dict(applied_steps(time, dict(zip(bias_noise.NODES, inputs))), **{CELL: STEPS[CELL]})
    print(f"{LABEL}: steps at the core " + ", ".join(f"{node} {1e3 * steps[node]:.3g} mV" for node in bias_noise.NODES),
          flush=True)
    freqs = bias_noise.window_frequencies(time, p0 - n0, len(NODES), SETTLE_S, WINDOW_S, SKIP_S)
    frequency, weights = bias_noise.sensitivities(freqs, NODES, steps)
    end = SETTLE_S + (2 * len(NODES) + 1) * WINDOW_S
    amplitude = swing(time, p0, end - WINDOW_S + SKIP_S, end)
    print(f"{LABEL}: {frequency / 1e6:.2f} MHz, swing {1e3 * amplitude:.0f} mV, " + ", ".join(
        f"{node} {weights[node] / 1e9:.3g} GHz/V" for node in bias_noise.NODES)
        + f", {CELL} {weights[CELL] / 1e12:.3g} MHz/uA", flush=True)

    # Run the static copy: impedance and three noise records
    simulate(folder, "noise.sp", noise_deck(root, header, netlist, setting, weights, frequency, wiring))
    impedance = read_impedance(os.path.join(folder, "impedance.txt"), (OFFSET_HZ, frequency))
    own, other = impedance[OFFSET_HZ]
    scale = abs(stage_weight(weights[CELL], own + other)) * math.sqrt(STAGES)
    bias_record = bias_noise.noise_at_offset(os.path.join(folder, "noise_bias.raw"))
    stage_record = bias_noise.noise_at_offset(os.path.join(folder, "noise_stage.raw"))
    node_total, node_shares, _ = bias_noise.noise_at_offset(os.path.join(folder, "noise_node.raw"), frequency)
    check_sum(node_total, node_shares, "noise_node.raw")

    # Convert the node noise at the carrier through the ISF
    own_carrier, _ = impedance[frequency]
    capacitance = node_capacitance(own_carrier, frequency)
    density = (node_total / abs(own_carrier)) ** 2
    white = isf_phase_noise(density, 2 * STAGES, capacitance, amplitude)
    print(f"{LABEL}: node {capacitance * 1e15:.0f} fF ({wiring['p0'] * 1e15:.1f} fF extracted wiring), "
          f"{math.sqrt(density) * 1e12:.2f} pA/rtHz at the carrier, common-mode impedance "
          f"{abs(own + other) / 1e3:.2f} kohm at 1 MHz", flush=True)

    pn, sources = breakdown(bias_record, stage_record, scale, white)
    for name, value in ranked(sources):
        print(f"{LABEL}: {name} {value:.1f} dBc/Hz alone", flush=True)
    for label, (_, shares, parts) in (("bias nodes", bias_record), ("own stage", stage_record)):
        key, value = max(shares.items(), key=lambda item: item[1])
        print(f"{LABEL}: largest device through the {label}: {bias_noise.device_label(key)} "
              f"({parts.get(key, 'total')})", flush=True)
    print(f"{LABEL}: {pn:.1f} dBc/Hz at {OFFSET_HZ / 1e6:g} MHz from {frequency / 1e6:.2f} MHz", flush=True)
    return {"pn_dbc_hz": pn, "f_hz": frequency, "sources": sources}
