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

# Impulse sensitivity run: after the step windows, a pair of charge pulses into p0 at each of eight phases
# of the cycle, first +10 fC and 3 periods later -10 fC, the next pair 3 periods after the last rising
# crossing of p0 - n0 at the end of that pulse and 1/8 of a period later in the cycle. Half the difference
# of a pair's phase steps leaves out the part that grows with the charge squared, which moved single
# pulses of 10 fC by several percent, and the phase stays near the undisturbed ring's, so that the steps
# do not add up to a ramp that a frequency offset could mimic.
ISF = "isf"
ISF_PHASES = 8
ISF_SPACING = 3
ISF_LEAD = 3.0
ISF_PAUSE = 0.3
ISF_TAIL = 2.5
ISF_CHARGE = 10e-15
ISF_HALF_WIDTH = 80e-12
ISF_SETTLE = 1.25
ISF_LONGEST_S = 200e-9
ISF_RESIDUAL_S = 2e-12
ISF_LARGEST_GAP = 1.6 / ISF_PHASES
ISF_PAIR_DRIFT = 0.05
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
    """The bias shift copy of cesro_osc with two more sources: a current into both outputs of the first cell,
    and the impulse sensitivity run's charge pulses into p0 alone."""
    lines = bias_noise.shifted_osc(osc_text, core_text).splitlines()
    lines[0] += f" shift_{CELL} shift_{ISF}"
    lines[-1:-1] = [f"bshift_{CELL}_p 0 p0 i=v(shift_{CELL})", f"bshift_{CELL}_n 0 n0 i=v(shift_{CELL})",
                    f"bshift_{ISF} 0 p0 i=v(shift_{ISF})"]
    return "\n".join(lines) + "\n"


def pair_offsets(phases=ISF_PHASES, spacing=ISF_SPACING, lead=ISF_LEAD):
    """Centres of the positive and negative pulse of each pair, in periods after the rising crossing of
    p0 - n0 that the run finds just before the pair."""
    return [(lead + phase / phases, lead + phase / phases + spacing) for phase in range(phases)]


def pulse_lines(end):
    """Control lines that stop the run at the end of the step windows and then place each pair of pulses.

    Each pair is placed on the ring's own period, measured before the first pair, from the last rising
    crossing of p0 - n0 before it, by altering the source while the run is paused, so that the pairs fall
    at the intended phases whatever the frequency and whatever the earlier pairs did. An altered PWL brings
    no breakpoints of its own, so each pulse is a triangle as wide as two of the largest steps, and its
    charge is taken from the current the run saved."""
    peak = ISF_CHARGE / ISF_HALF_WIDTH
    lines = [f"stop when time = {end:.6g}", "run",
             "let ring = v(xdut.p0) - v(xdut.n0)",
             "meas tran isf_ref when ring=0 rise=last",
             "let before = isf_ref - 1p",
             "meas tran isf_prior when ring=0 rise=last to=$&before",
             "let before = isf_ref - 3.5 * (isf_ref - isf_prior)",
             "meas tran isf_back when ring=0 rise=last to=$&before",
             "let period = (isf_ref - isf_back) / 4"]
    offsets = pair_offsets()
    for index, (plus, minus) in enumerate(offsets):
        if index:
            lines += ["let ring = v(xdut.p0) - v(xdut.n0)", "meas tran isf_ref when ring=0 rise=last"]
        lines += ["let pulse = vector(14)", "let pulse[0] = 0", "let pulse[1] = 0"]
        slot = 2
        for centre, sign in ((plus, 1), (minus, -1)):
            for shift, level in ((-ISF_HALF_WIDTH, 0.0), (0.0, sign * peak), (ISF_HALF_WIDTH, 0.0)):
                lines += [f"let pulse[{slot}] = isf_ref + {centre:.6g} * period + ({shift:.6g})",
                          f"let pulse[{slot + 1}] = {level:.6g}"]
                slot += 2
        wait = ISF_PAUSE if index < len(offsets) - 1 else ISF_TAIL
        lines += [f"alter @vshift_{ISF}[pwl] = pulse", f"let pause = isf_ref + {minus + wait:.6g} * period",
                  "stop when time = $&pause", "resume"]
    return lines


def sensitivity_deck(root, header, netlist, setting):
    end = SETTLE_S + (2 * len(NODES) + 1) * WINDOW_S
    lines = ["CESRO phase noise: frequency against the bias inputs and the first cell's output current, "
             "then the ring's impulse sensitivity"]
    lines += bias_noise.includes(root, header, netlist, core=False)
    lines += [".include osc_shift.spice", bias_noise.setting_params(setting),
              f".include {root}/benches/osc_loads.spice", f".include {root}/benches/harness.spice"]
    lines += bias_noise.step_sources(NODES, STEPS, SETTLE_S, WINDOW_S)
    lines += [f"vshift_{ISF} shift_{ISF} 0 pwl(0 0 1 0)",
              "xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 "
              + " ".join(f"shift_{node}" for node in NODES + (ISF,)) + " cesro_osc_shift",
              f".tran 20p {end + ISF_LONGEST_S:.4g} 0 {MAX_STEP_S:.4g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save xdut.p0 xdut.n0 " + " ".join(f"xdut.{node}_core" for node in bias_noise.NODES)
              + f" shift_{ISF}"]
    lines += pulse_lines(end)
    lines += ["let p0 = v(xdut.p0)", "let n0 = v(xdut.n0)", f"let {ISF} = v(shift_{ISF})"]
    lines += [f"let {node} = v(xdut.{node}_core)" for node in bias_noise.NODES]
    lines += [f"wrdata ring.dat p0 n0 {ISF} " + " ".join(bias_noise.NODES), ".endc", ".end"]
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
    """One run: the stage's impedance, then .noise of the weighted bias nodes and of the stage's outputs."""
    total = " + ".join(f"({weights[node]:.6g})*v(xdut.{node})" for node in bias_noise.NODES)
    lines = ["CESRO phase noise: static oscillator and a lone ring stage"]
    lines += bias_noise.includes(root, header, netlist, core=False)
    lines += [".include osc_static.spice", bias_noise.setting_params(setting),
              f".include {root}/benches/harness_dc.spice", f"vcm cm 0 {{vdd-{bias_noise.COMMON_MODE_DROP}}}",
              "xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cm cesro_osc_static"]
    lines += stage_lines(wiring)
    lines += [f"esum sum 0 vol='{total}'", "estage stage 0 vol='v(p0s)+v(n0s)'", "ediff diff 0 vol='v(p0s)-v(n0s)'",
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
            ("v(diff)", frequency, "noise_differential.raw"), ("v(stage)", frequency, "noise_common.raw")]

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


# Impulse sensitivity

def zero_crossings(time, value):
    """Times of the zero crossings of a waveform and whether each one rises; they must alternate."""
    above = value >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    crossings = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    rising = above[index + 1]
    if len(crossings) and np.any(rising[1:] == rising[:-1]):
        raise NoiseError("zero crossings of p0 - n0 do not alternate")
    return crossings, rising


def charge_pulses(time, current):
    """Centre, charge and sign of each pulse of a current that is zero between pulses."""
    active = current != 0
    edges = np.diff(active.astype(int))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0] + 1
    if active[0] or active[-1] or len(starts) != len(ends):
        raise NoiseError("a charge pulse runs off the ends of the record")
    pulses = []
    for start, end in zip(starts, ends + 1):
        span, part = time[start:end], current[start:end]
        charge = np.trapezoid(part, span)
        if charge == 0:
            raise NoiseError(f"pulse at {1e9 * span[0]:.2f} ns carries no charge")
        pulses.append((np.trapezoid(part * span, span) / charge, charge))
    return pulses


def phase_steps(crossings, rising, centres, settle):
    """Time step of the crossings at each pulse, less a quadratic drift of the ring.

    Every crossing of p0 - n0 from the start of the record is fitted at once, rising and falling with an
    offset of their own, except those within settle periods after a pulse, while the amplitude recovers.
    A positive step is a delay. Returns the steps, the fitted period and the rms residual."""
    if len(crossings) < 8:
        raise NoiseError(f"{len(crossings)} crossings of p0 - n0 in the impulse sensitivity run")
    intervals = np.diff(crossings)
    half = np.median(intervals)
    if np.any(np.abs(intervals / half - 1) > 0.5):
        raise NoiseError("crossings of p0 - n0 are not evenly spaced")
    count = np.arange(len(crossings), dtype=float)
    columns = [np.ones(len(crossings)), (~rising).astype(float), count, (count / len(crossings)) ** 2]
    columns += [(crossings > centre).astype(float) for centre in centres]
    matrix = np.array(columns).T
    kept = np.ones(len(crossings), dtype=bool)
    for centre in centres:
        kept &= ~((crossings > centre - ISF_HALF_WIDTH) & (crossings < centre + 2 * settle * half))
    bounds = list(centres) + [np.inf]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero(kept & (crossings > start) & (crossings < stop)) < 2:
            raise NoiseError(f"fewer than two settled crossings after the pulse at {1e9 * start:.2f} ns")
    if np.count_nonzero(kept & (crossings < centres[0])) < 2:
        raise NoiseError("fewer than two crossings before the first pulse")
    fit, _, rank, _ = np.linalg.lstsq(matrix[kept], crossings[kept], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the crossings do not fix every phase step")
    residual = float(np.sqrt(np.mean((crossings[kept] - matrix[kept] @ fit) ** 2)))
    return fit[4:], 2 * fit[2], residual


def periodic_value(phases, values, at):
    """Linear interpolation of samples at phases in periods, around the cycle."""
    return np.interp(np.asarray(at) % 1, phases, values, period=1)


def periodic_mean(phases, values):
    """Mean over one cycle of samples at phases in periods, by the trapezoidal rule around the cycle."""
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 1)
    y = np.append(values[order], values[order][0])
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def impulse_sensitivity(time, diff, current, charge_swing, start, settle=ISF_SETTLE, phases=ISF_PHASES):
    """ISF of one ring node from pairs of opposite charge pulses into it, with its differential and
    common-mode parts.

    Each pair's difference of phase steps over its difference of charge, times the node's charge swing, is
    one sample of the node's ISF at the pair's phase, counted from the rising crossing of p0 - n0 before
    it. The other node of the cell is the same node half a period later, so a differential charge (into
    p, out of n) sees the ISF less itself half a period on, and a common-mode one the sum. Values between
    the samples are interpolated around the cycle."""
    window = time >= start
    crossings, rising = zero_crossings(time[window], diff[window])
    found = charge_pulses(time[window], current[window])
    if len(found) != 2 * phases:
        raise NoiseError(f"{len(found)} charge pulses in the impulse sensitivity run, expected {2 * phases}")
    centres = np.array([centre for centre, _ in found])
    charges = np.array([charge for _, charge in found])
    if np.any(charges[0::2] <= 0) or np.any(charges[1::2] >= 0):
        raise NoiseError("charge pulses do not alternate in sign, positive first")
    steps, period, residual = phase_steps(crossings, rising, centres, settle)
    if residual > ISF_RESIDUAL_S:
        raise NoiseError(f"crossings stray {1e12 * residual:.2f} ps from the fit, so the ring had not settled")
    at = []
    for centre in centres:
        before = crossings[rising & (crossings < centre)]
        if not len(before):
            raise NoiseError(f"no rising crossing before the pulse at {1e9 * centre:.2f} ns")
        at.append(((centre - before[-1]) / period) % 1)
    at = np.array(at)
    drift = (at[1::2] - at[0::2] + 0.5) % 1 - 0.5
    if np.max(np.abs(drift)) > ISF_PAIR_DRIFT:
        raise NoiseError(f"a pair of pulses fell {np.max(np.abs(drift)):.3f} of a period apart in phase")
    pairs = (at[0::2] + drift / 2) % 1
    order = np.sort(pairs)
    gap = np.max(np.diff(np.append(order, order[0] + 1)))
    if gap > ISF_LARGEST_GAP:
        raise NoiseError(f"pulse phases leave {gap:.3f} of a period without a sample")
    node = -2 * math.pi / period * (steps[0::2] - steps[1::2]) / (charges[0::2] - charges[1::2]) * charge_swing
    opposite = periodic_value(pairs, node, pairs + 0.5)
    differential = node - opposite
    common = node + opposite
    common_mean = periodic_mean(pairs, common)
    return {"phases": pairs, "node": node, "period": period, "residual": residual,
            "gamma_node": math.sqrt(periodic_mean(pairs, node ** 2)), "gamma_dc": periodic_mean(pairs, node),
            "gamma_differential": math.sqrt(periodic_mean(pairs, differential ** 2)),
            "gamma_common": math.sqrt(max(periodic_mean(pairs, common ** 2) - common_mean ** 2, 0.0))}


def white_phase_noise(gamma_differential, differential, gamma_common, common, charge_swing, cells=STAGES,
                      offset=OFFSET_HZ):
    """dBc/Hz of each cell's white noise through the ring's ISF (Hajimiri, Limotyrakis and Lee).

    differential and common are the densities in A^2/Hz of a cell's short-circuit noise current into
    p and out of n, and into both alike. The common-mode ISF is taken without its DC term, since the
    stage record counts that part at the offset through df/di."""
    terms = (gamma_differential, differential, gamma_common, common, charge_swing)
    if min(terms) < 0 or differential <= 0 or charge_swing <= 0 or not all(map(math.isfinite, terms)):
        raise NoiseError(f"white noise {differential:.3g} and {common:.3g} A^2/Hz with ISF {gamma_differential:.3g} "
                         f"and {gamma_common:.3g} and {charge_swing:.3g} C of charge swing")
    value = cells * (gamma_differential ** 2 * differential + gamma_common ** 2 * common) \
        / (2 * charge_swing ** 2 * (2 * math.pi * offset) ** 2)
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
    time, p0, n0, current, *inputs = bias_noise.load_wave(os.path.join(folder, "ring.dat"),
                                                          ("p0", "n0", ISF) + bias_noise.NODES)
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

    # Run the static copy: impedance and four noise records
    simulate(folder, "noise.sp", noise_deck(root, header, netlist, setting, weights, frequency, wiring))
    impedance = read_impedance(os.path.join(folder, "impedance.txt"), (OFFSET_HZ, frequency))
    own, other = impedance[OFFSET_HZ]
    scale = abs(stage_weight(weights[CELL], own + other)) * math.sqrt(STAGES)
    bias_record = bias_noise.noise_at_offset(os.path.join(folder, "noise_bias.raw"))
    stage_record = bias_noise.noise_at_offset(os.path.join(folder, "noise_stage.raw"))
    densities = {}
    own_carrier, other_carrier = impedance[frequency]
    for kind, transfer in (("differential", 2 * (own_carrier - other_carrier)),
                           ("common", 2 * (own_carrier + other_carrier))):
        record = f"noise_{kind}.raw"
        total, shares, _ = bias_noise.noise_at_offset(os.path.join(folder, record), frequency)
        check_sum(total, shares, record)
        densities[kind] = (total / abs(transfer)) ** 2

    # Convert each cell's white noise at the carrier through the measured ISF
    capacitance = node_capacitance(own_carrier, frequency)
    charge_swing = capacitance * amplitude
    isf = impulse_sensitivity(time, p0 - n0, current, charge_swing, end - WINDOW_S + SKIP_S)
    print(f"{LABEL}: ISF of p0 from {ISF_PHASES} pairs of pulses of +/-{ISF_CHARGE * 1e15:.3g} fC at {isf['period'] * 1e9:.4g} ns "
          f"({1e12 * isf['residual']:.2f} ps rms off the fit), with q_max = C_node V_pp = "
          f"{capacitance * 1e15:.0f} fF x {1e3 * amplitude:.0f} mV = {charge_swing * 1e15:.0f} fC: Gamma_rms "
          f"{isf['gamma_node']:.3f} (DC {isf['gamma_dc']:.3f}), differential {isf['gamma_differential']:.3f}, "
          f"common-mode {isf['gamma_common']:.3f} without its DC term", flush=True)
    white = white_phase_noise(isf["gamma_differential"], densities["differential"], isf["gamma_common"],
                              densities["common"], charge_swing)
    print(f"{LABEL}: node {capacitance * 1e15:.0f} fF ({wiring['p0'] * 1e15:.1f} fF extracted wiring), "
          f"a cell's short-circuit noise at the carrier {math.sqrt(densities['differential']) * 1e12:.2f} pA/rtHz "
          f"differential and {math.sqrt(densities['common']) * 1e12:.2f} pA/rtHz common-mode, common-mode "
          f"impedance {abs(own + other) / 1e3:.2f} kohm at 1 MHz", flush=True)

    pn, sources = breakdown(bias_record, stage_record, scale, white)
    for name, value in ranked(sources):
        print(f"{LABEL}: {name} {value:.1f} dBc/Hz alone", flush=True)
    for label, (_, shares, parts) in (("bias nodes", bias_record), ("own stage", stage_record)):
        key, value = max(shares.items(), key=lambda item: item[1])
        print(f"{LABEL}: largest device through the {label}: {bias_noise.device_label(key)} "
              f"({parts.get(key, 'total')})", flush=True)
    print(f"{LABEL}: {pn:.1f} dBc/Hz at {OFFSET_HZ / 1e6:g} MHz from {frequency / 1e6:.2f} MHz", flush=True)
    figures = {"gamma_node": isf["gamma_node"], "gamma_dc": isf["gamma_dc"],
               "gamma_differential": isf["gamma_differential"], "gamma_common": isf["gamma_common"],
               "node_ff": capacitance * 1e15, "swing_mv": amplitude * 1e3}
    return {"pn_dbc_hz": pn, "f_hz": frequency, "sources": sources, "isf": figures}
