#!/usr/bin/env python3
# Bias-term phase noise estimate

import math
import os
import re
import subprocess
import sys

import numpy as np

OFFSET_HZ = 1e6
SETTLE_S = 62e-9
WINDOW_S = 15e-9
SKIP_S = 3e-9
NODES = ("vbp", "bus", "vbt")
STEPS_V = {"vbp": 3e-3, "bus": 3e-3, "vbt": 10e-3}
BASE_TOLERANCE = 1e-3
SETTING = {"rng": 1, "code": 4, "vt": 0.0}
COMMON_MODE_DROP = 0.3
LEFT_OUT = "the ring's own pair, load and tail devices are left out"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class NoiseError(Exception):
    pass


# Deck text from the oscillator's own netlist

def subckt(text, name):
    """Header ports and body lines of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            body = []
            for rest in lines[index + 1:]:
                if rest.lower().startswith(".ends"):
                    return fields[2:], body
                body.append(rest)
            raise NoiseError(f"subckt {name}: no .ends")
    raise NoiseError(f"no subckt {name}")


def instance_nets(line):
    """Instance name, nets and model of an x line."""
    fields = line.split()
    return fields[0], fields[1:-1], fields[-1]


def core_instance(body, model="cesro_core"):
    matches = [line for line in body if line.lower().startswith("x") and line.split()[-1] == model]
    if len(matches) != 1:
        raise NoiseError(f"{len(matches)} instances of {model} in the oscillator")
    return matches[0]


def shifted_osc(osc_text, core_text):
    """cesro_osc with a shift in series with each of the core's bias inputs.

    The shifts sit in series, so the bias nodes still carry the ring's load. A copy of each node that drives
    the core from its voltage leaves the ring's coupling off vbp, and at ss_cold it ran 10.8% faster."""
    ports, body = subckt(osc_text, "cesro_osc")
    core_ports, _ = subckt(core_text, "cesro_core")
    line = core_instance(body)
    name, nets, model = instance_nets(line)
    if len(nets) != len(core_ports):
        raise NoiseError(f"{name} has {len(nets)} nets, cesro_core has {len(core_ports)} ports")
    nets = list(nets)
    sources = []
    for node in NODES:
        net = nets[core_ports.index(node)]
        nets[core_ports.index(node)] = f"{node}_core"
        sources.append(f"eshift_{node} {node}_core {net} shift_{node} 0 1")
    out = [".subckt cesro_osc_shift " + " ".join(ports + [f"shift_{node}" for node in NODES])]
    out += [" ".join([name] + nets + [model]) if entry == line else entry for entry in body]
    out += sources + [".ends cesro_osc_shift"]
    return "\n".join(out) + "\n"


def static_osc(osc_text, core_text):
    """cesro_osc without converters, its four cells' inputs held at cm, the ring left open."""
    ports, body = subckt(osc_text, "cesro_osc")
    core_ports, core_body = subckt(core_text, "cesro_core")
    line = core_instance(body)
    _, nets, _ = instance_nets(line)
    mapping = dict(zip(core_ports, nets))
    cells = []
    for entry in core_body:
        if not entry.lower().startswith("x"):
            continue
        name, cell_nets, model = instance_nets(entry)
        cell_nets = ["cm", "cm"] + [mapping.get(net, f"{name}_{net}") for net in cell_nets[2:]]
        cells.append(" ".join([f"{name}_static"] + cell_nets + [model]))
    if len(cells) != 4:
        raise NoiseError(f"{len(cells)} delay cells in cesro_core, expected 4")
    kept = [entry for entry in body if entry != line and not (entry.lower().startswith("x")
                                                               and entry.split()[-1] == "cesro_d2c")]
    out = [".subckt cesro_osc_static " + " ".join(ports + ["cm"])] + kept + cells + [".ends cesro_osc_static"]
    return "\n".join(out) + "\n"


def includes(root, header, netlist, core=True):
    """Model header and cells; the schematic core only where the deck does not take the extracted one."""
    lines = [f".include {header}", f".include {netlist}"]
    return lines + [f".include {root}/spice/cesro_core.spice"] if core else lines


def setting_params(setting=None):
    setting = SETTING if setting is None else setting
    return f".param code={setting['code']} rng={setting['rng']} vt={setting['vt']}"


def step_sources(nodes=NODES, steps=STEPS_V, settle=SETTLE_S, window=WINDOW_S):
    """Each node's shift up then down in turn, one window each, from the end of the settling on."""
    lines = []
    for order, node in enumerate(nodes):
        rise = settle + 2 * order * window
        step = steps[node]
        points = [(0, 0), (rise, 0), (rise + 0.2e-9, step), (rise + window, step),
                  (rise + window + 0.2e-9, -step), (rise + 2 * window, -step),
                  (rise + 2 * window + 0.2e-9, 0)]
        pwl = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)
        lines.append(f"vshift_{node} shift_{node} 0 pwl({pwl})")
    return lines


def sensitivity_deck(root, header, netlist):
    stop = SETTLE_S + (2 * len(NODES) + 1) * WINDOW_S
    lines = ["CESRO bias noise: frequency against the core's bias inputs"] + includes(root, header, netlist, core=False)
    lines += [".include osc_shift.spice", setting_params(), f".include {root}/benches/osc_loads.spice",
              f".include {root}/benches/harness.spice"] + step_sources()
    lines += ["xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 "
              + " ".join(f"shift_{node}" for node in NODES) + " cesro_osc_shift",
              f".tran 20p {stop:.4g} 0 20p", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8",
              "save xdut.p0 xdut.n0 " + " ".join(f"xdut.{node}_core" for node in NODES), "run",
              "let diff = v(xdut.p0) - v(xdut.n0)"]
    lines += [f"let {node} = v(xdut.{node}_core)" for node in NODES]
    lines += ["wrdata sensitivity.dat diff " + " ".join(NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(root, header, netlist, weights):
    """One .noise of the sensitivity-weighted sum of the core's bias nodes, the oscillator held static."""
    total = " + ".join(f"({weights[node]:.6g})*v(xdut.{node})" for node in NODES)
    lines = ["CESRO bias noise: weighted bias nodes of the static oscillator"] + includes(root, header, netlist)
    lines += [".include osc_static.spice", setting_params(), f".include {root}/benches/harness_dc.spice",
              f"vcm cm 0 {{vdd-{COMMON_MODE_DROP}}}",
              "xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cm cesro_osc_static",
              f"esum sum 0 vol='{total}'", "vin noise_in 0 dc 0 ac 1", "rin noise_in 0 1k",
              ".control", "set num_threads=1", "op", f"noise v(sum) vin dec 1 {OFFSET_HZ:.4g} {10 * OFFSET_HZ:.4g} 1",
              "setplot noise1", "set filetype=ascii", "write noise.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures from the runs

def load_wave(path, columns=("diff",)):
    """Time and each named column of a wrdata file, in that order."""
    expected = ["time"] + list(columns)
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != expected:
            raise NoiseError(f"{path}: header {header}, expected {' '.join(expected)}")
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError:
            raise NoiseError(f"{path}: unparsed line") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or len(data) < 100 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: not a waveform of {len(expected)} columns")
    return tuple(data[:, index] for index in range(len(expected)))


def rising_zeros(time, value):
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def window_frequencies(time, diff, count=len(NODES), settle=SETTLE_S, window=WINDOW_S, skip=SKIP_S):
    """Frequency in the base window before the steps, each step window, and the base window after them."""
    edges = rising_zeros(time, diff)
    spans = [(settle - window, settle)]
    spans += [(settle + k * window, settle + (k + 1) * window) for k in range(2 * count + 1)]
    result = []
    for start, end in spans:
        inside = edges[(edges >= start + skip) & (edges <= end)]
        if len(inside) < 3:
            raise NoiseError(f"window {start * 1e9:.0f} to {end * 1e9:.0f} ns holds {len(inside)} edges")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def applied_steps(time, inputs, settle=SETTLE_S, window=WINDOW_S, skip=SKIP_S, nominal=STEPS_V):
    """Step of each bias input as the core saw it: half its mean's rise from the down window to the up window.

    The shifts sit in series with the bias nodes, so a node gives part of its step back while the core
    draws or returns charge, and df/dV is taken against the step that reached the core."""
    steps = {}
    for order, node in enumerate(NODES):
        means = []
        for start in (settle + 2 * order * window, settle + (2 * order + 1) * window):
            inside = (time >= start + skip) & (time <= start + window)
            if inside.sum() < 10:
                raise NoiseError(f"no samples of {node} from {start * 1e9:.0f} ns")
            span = time[inside][-1] - time[inside][0]
            means.append(np.trapezoid(inputs[node][inside], time[inside]) / span)
        steps[node] = 0.5 * (means[0] - means[1])
        if not 0.5 < steps[node] / nominal[node] < 1.5:
            raise NoiseError(f"{node} step reached the core as {1e3 * steps[node]:.3g} mV "
                             f"against {1e3 * nominal[node]:.3g} mV")
    return steps


def sensitivities(freqs, nodes=NODES, steps=STEPS_V):
    """df/dV of each node in Hz/V from the up and down windows, after checking that the base held."""
    if len(freqs) != 2 * len(nodes) + 2:
        raise NoiseError(f"{len(freqs)} window frequencies for {len(nodes)} steps")
    base = 0.5 * (freqs[0] + freqs[-1])
    drift = abs(freqs[-1] - freqs[0]) / base
    if drift > BASE_TOLERANCE:
        raise NoiseError(f"base frequency moved {100 * drift:.3f}% over the steps, so the ring had not settled")
    result = {}
    for order, node in enumerate(nodes):
        up, down = freqs[1 + 2 * order], freqs[2 + 2 * order]
        result[node] = (up - down) / (2 * steps[node])
    return base, result


def read_raw(path):
    """Names and rows of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: missing")
    lines = open(path).read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise NoiseError(f"{path}: {len(values)} values for {points} points of {count} variables")
    try:
        data = np.array([float(value) for value in values]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: unparsed value") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return names, data


def contributions(names, row):
    """Total output noise, each device's share in output units per root hertz, and its largest source."""
    if "onoise_spectrum" not in names:
        raise NoiseError("no onoise_spectrum in the noise record")
    total = float(row[names.index("onoise_spectrum")])
    keys = [name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {key for key in keys if not any(key.startswith(other + "_") for other in keys if other != key)}
    shares = {}
    sources = {}
    for name, value in zip(names, row):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        key = name[len("onoise_"):]
        if key in devices:
            shares[key] = float(value)
            continue
        owner = max((device for device in devices if key.startswith(device + "_")), key=len, default=None)
        if owner is not None and float(value) > sources.get(owner, ("", -1.0))[1]:
            sources[owner] = (key[len(owner) + 1:], float(value))
    if not shares:
        raise NoiseError("no device contributions in the noise record")
    return total, shares, {key: sources[key][0] for key in sources}


def device_label(key):
    """xbias.xm21 from n.xdut.xbias.xm21.nsg13_lv_nmos."""
    parts = key.split(".")
    if parts and len(parts[0]) == 1:
        parts = parts[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and parts[-1][:1] in ("n", "r") and not parts[-1].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def block_totals(shares):
    """Root-sum-square of the device shares in each block of the oscillator; bench sources count as bench."""
    blocks = {}
    for key, value in shares.items():
        label = device_label(key)
        first = label.split(".")[0]
        block = first[1:] if first in ("xbias", "xtune", "xreplica", "xctrl") else "cells" if "_static" in first \
            else "bench"
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    return {block: math.sqrt(total) for block, total in blocks.items()}


def phase_noise_dbc(frequency_noise, offset=OFFSET_HZ):
    """Single-sideband phase noise in dBc/Hz from a frequency-noise density in Hz per root hertz."""
    if frequency_noise <= 0 or not math.isfinite(frequency_noise):
        raise NoiseError(f"frequency noise {frequency_noise} Hz/rtHz")
    return 10 * math.log10(frequency_noise ** 2 / (2 * offset ** 2))


def noise_at_offset(path, offset=OFFSET_HZ):
    names, data = read_raw(path)
    if "frequency" not in names:
        raise NoiseError(f"{path}: no frequency vector")
    freq = data[:, names.index("frequency")]
    index = int(np.argmin(np.abs(freq - offset)))
    if abs(freq[index] - offset) > 1e-3 * offset:
        raise NoiseError(f"{path}: no point at {offset:g} Hz")
    return contributions(names, data[index])


# Runs

def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise NoiseError(f"{path}: missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, deck, text, label="bias noise"):
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    print(f"{label}: run {deck}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise NoiseError(f"{deck} failed, see {log}")


def run(folder, root, header, netlist):
    osc = open(os.path.join(root, "spice", "cesro_osc.spice")).read()
    core = open(os.path.join(root, "spice", "cesro_core.spice")).read()
    spiceinit(folder)
    with open(os.path.join(folder, "osc_shift.spice"), "w") as handle:
        handle.write(shifted_osc(osc, core))
    with open(os.path.join(folder, "osc_static.spice"), "w") as handle:
        handle.write(static_osc(osc, core))

    # Measure the frequency's sensitivity to each bias input of the core
    simulate(folder, "sensitivity.sp", sensitivity_deck(root, header, netlist))
    time, diff, *inputs = load_wave(os.path.join(folder, "sensitivity.dat"), ("diff",) + NODES)
    steps = applied_steps(time, dict(zip(NODES, inputs)))
    print("bias noise: steps at the core " + ", ".join(f"{node} {1e3 * steps[node]:.3g} mV" for node in NODES),
          flush=True)
    base, weights = sensitivities(window_frequencies(time, diff), NODES, steps)
    print(f"f_mhz = {base / 1e6:.5g}")
    for node in NODES:
        print(f"s_{node}_ghz_v = {weights[node] / 1e9:.4g}")

    # Weight the bias nodes of the static oscillator and sum their noise
    simulate(folder, "noise.sp", noise_deck(root, header, netlist, weights))
    total, shares, sources = noise_at_offset(os.path.join(folder, "noise.raw"))
    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    print(f"note: bias terms only, {LEFT_OUT}")
    print(f"sf_hz = {total:.4g}")
    print(f"pn_dbc_hz = {phase_noise_dbc(total):.4g}")
    for block, value in sorted(block_totals(shares).items(), key=lambda item: item[1], reverse=True):
        print(f"block_{block}_hz = {value:.4g}")
    for place, (key, value) in enumerate(ranked[:3], start=1):
        print(f"note: contributor {place}: {device_label(key)} ({sources.get(key, 'total')}), {value:.3g} Hz/rtHz, "
              f"{phase_noise_dbc(value):.1f} dBc/Hz alone")
        print(f"top{place}_hz = {value:.4g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("bias_noise.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        run(folder, os.getcwd(), header, netlist)
    except (NoiseError, OSError) as error:
        print(f"bias_noise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
