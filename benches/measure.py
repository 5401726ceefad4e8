#!/usr/bin/env python3
# CESRO bench measurements

import math
import os
import sys

import numpy as np

SETTLE_TOLERANCE = 0.002
PHASE_TARGET_MHZ = 433.0
POWER_TARGET_MHZ = 450.0
PHASE_FREQ_TOLERANCE = 0.01
TUNE_RAIL = 0.4
TUNE_RAIL_MARGIN = 0.010
OUTPUTS = 8
WINDOW_CYCLES = 4
SWING_CYCLES = 3
SWING_MIN = 0.3
TUNE_STEP_MIN = 0.01
KVCO_CENTRE = 0.1
BUS_SETTLE = 5e-9
BUS_SPAN = 40e-9
START_SHARE = 0.9
POWER_UP_TOLERANCE = 0.5e-3
POWER_UP_LINES = ("vbp", "bus", "vbt")
# Runs of the range enable bench: band before en, band after it, code and tune, as the deck names them
RANGE_ENABLE_RUNS = ((0, 1, 0, -TUNE_RAIL), (1, 0, 7, TUNE_RAIL))
# Tune ends of the swing bench, by band and code: +0.4 V where the code sweep puts the least swing,
# -0.4 V where it puts the greatest
SWING_TUNE_HIGH = {0: (7,), 1: (4, 5, 6, 7)}
SWING_TUNE_LOW = {0: (0,)}


class MeasureError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()}") from None
    if len(header) < 2 or header[0] not in ("time", "frequency", "v-sweep", "i-sweep"):
        raise MeasureError(f"{path}: no scale in header {header}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name, path="data"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation between samples."""
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_period(edges, cycles=WINDOW_CYCLES, tolerance=SETTLE_TOLERANCE):
    """Mean period of the last window, or None when it and the window before disagree."""
    if len(edges) < 2 * cycles + 1:
        return None, None
    last = (edges[-1] - edges[-1 - cycles]) / cycles
    before = (edges[-1 - cycles] - edges[-1 - 2 * cycles]) / cycles
    mismatch = abs(last - before) / last
    if mismatch > tolerance:
        return None, mismatch
    return last, mismatch


def mid_level(value, time, start):
    window = value[time >= start]
    return 0.5 * (window.max() + window.min())


def frequency(time, value, level=None, cycles=WINDOW_CYCLES):
    """Settled frequency in Hz of a waveform, or None with the window mismatch."""
    if level is None:
        level = mid_level(value, time, time[-1] - 0.25 * (time[-1] - time[0]))
    edges = crossings(time, value, level, "rise")
    period, mismatch = settled_period(edges, cycles)
    if period is None:
        return None, mismatch
    return 1.0 / period, mismatch


def swing(time, value, period, cycles=WINDOW_CYCLES, tolerance=0.01):
    """Peak-to-peak swing over the last window, or None when the window before differs by more than 1%."""
    end = time[-1]
    last = (time > end - cycles * period)
    before = (time > end - 2 * cycles * period) & ~last
    if not before.any() or time[0] > end - 2 * cycles * period:
        return None
    span_last = value[last].max() - value[last].min()
    span_before = value[before].max() - value[before].min()
    if span_last <= 0 or abs(span_last - span_before) / span_last > tolerance:
        return None
    return span_last


def lag_degrees(earlier, follower, period):
    """Mean lag of follower's edges after those of earlier, in degrees in [0, 360)."""
    lags = []
    for edge in earlier:
        later = follower[follower > edge]
        if len(later):
            lags.append((later[0] - edge) % period)
    if not lags:
        return None
    return float(np.mean(lags)) * 360.0 / period


def spacing_errors(edges, period):
    """Error of each adjacent output spacing against 45 degrees: err k is out k+1 after out k."""
    count = len(edges)
    step = 360.0 / count
    errors = []
    for k in range(count):
        lag = lag_degrees(edges[k], edges[(k + 1) % count], period)
        if lag is None:
            return None
        errors.append(lag - step)
    return errors


def outputs_ok(table, vdd, start, period, path="data"):
    """Count outputs that swing rail to rail and lag the previous output by 22.5 to 67.5 degrees."""
    time = column(table, "time", path)
    late = time >= start
    edges = []
    swings = []
    for k in range(OUTPUTS):
        value = column(table, f"out{k}", path)
        window = value[late]
        swings.append(window.min() < 0.1 * vdd and window.max() > 0.9 * vdd)
        edges.append(crossings(time[late], window, 0.5 * vdd, "rise"))
    count = 0
    for k in range(OUTPUTS):
        if not swings[k]:
            continue
        lag = lag_degrees(edges[k - 1], edges[k], period) if period else None
        if lag is not None and 22.5 <= lag <= 67.5:
            count += 1
    return count


def final_amplitude(time, diff, t_enable):
    """Greatest |diff| over the last fifth of the record after enable."""
    late = time >= time[-1] - 0.2 * (time[-1] - t_enable)
    return float(np.abs(diff[late]).max())


def reach_time(time, diff, t_enable, target):
    """Time from enable to the first sample of |diff| at or above target, or None when it never gets there."""
    reached = np.nonzero((time >= t_enable) & (np.abs(diff) >= target))[0]
    if not len(reached):
        return None
    return float(time[reached[0]] - t_enable)


def start_time(time, diff, t_enable, least=SWING_MIN):
    """Time from enable to the first peak of |diff| that reaches 90% of its final amplitude.

    A ring that has not started gives None: its final amplitude is below the least single-ended swing,
    or the last windows show no settled period."""
    final = final_amplitude(time, diff, t_enable)
    if final < least:
        return None
    period, _ = settled_period(crossings(time[time >= t_enable], diff[time >= t_enable], 0.0, "rise"))
    if period is None:
        return None
    return reach_time(time, diff, t_enable, START_SHARE * final)


def level_shift(time, value, t_before, t_after, span):
    """Mean of value over span after t_after less its mean over span before t_before."""
    before = (time >= t_before - span) & (time <= t_before)
    after = (time >= t_after) & (time <= t_after + span)
    if not before.any() or not after.any():
        return None
    return float(value[after].mean() - value[before].mean())


def loop_margins(freq, gain):
    """Unity-gain frequency and phase margin of a complex loop gain T = -(return)/(injected)."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if not len(below):
        return None, None
    i = below[0]
    m0, m1 = math.log10(magnitude[i]), math.log10(magnitude[i + 1])
    f0, f1 = math.log10(freq[i]), math.log10(freq[i + 1])
    ugf = 10 ** (f0 + (0 - m0) * (f1 - f0) / (m1 - m0))
    phase = np.unwrap(np.angle(gain))
    # Refer the phase to the low-frequency value, which a stable negative-feedback loop has near zero
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    at_ugf = float(np.interp(math.log10(ugf), np.log10(freq), phase))
    return ugf, 180.0 + math.degrees(at_ugf)


def emit(name, value, fmt="{:.6g}"):
    # Print six digits, because four rounded a kvco of 100.04 MHz/V to its limit of 100
    print(f"{name} = {fmt.format(value)}")


def note(text):
    print(f"note: {text}")


# Bench readers, one per bench

def cell_frequency(table, path, node="p0", cycles=WINDOW_CYCLES):
    time = column(table, "time", path)
    f, mismatch = frequency(time, column(table, node, path), cycles=cycles)
    if f is None:
        note(f"{path}: no settled frequency (window mismatch {mismatch})")
    return f


def bench_function(folder):
    path = os.path.join(folder, "function.dat")
    table = load(path)
    time = column(table, "time", path)
    vdd = float(np.median(column(table, "vdd", path)))
    f, mismatch = frequency(time, column(table, "out0", path), 0.5 * vdd)
    if f is None:
        note(f"no settled frequency at out0 (window mismatch {mismatch}), so no outputs count")
        return
    emit("f_mhz", f / 1e6)
    start = time[-1] - 2 * WINDOW_CYCLES / f
    emit("outputs_ok", outputs_ok(table, vdd, start, 1.0 / f, path), "{:d}")

    # phase of each output after out0
    late = time >= start
    first = crossings(time[late], column(table, "out0", path)[late], 0.5 * vdd, "rise")
    for k in range(1, OUTPUTS):
        edges = crossings(time[late], column(table, f"out{k}", path)[late], 0.5 * vdd, "rise")
        lag = lag_degrees(first, edges, 1.0 / f)
        if lag is not None:
            emit(f"phase{k}_deg", lag)


def bench_band(folder):
    for name in ("f_min", "f_max"):
        path = os.path.join(folder, f"{name}.dat")
        f = cell_frequency(load(path), path)
        if f is not None:
            emit(f"{name}_mhz", f / 1e6)


def bench_kvco(folder):
    """Frequency at tune -50 mV and +50 mV, each run from a disabled start, at codes 3 and 4 of each band."""
    for band, name in enumerate(("low", "high")):
        for code in (3, 4):
            points = []
            for side in (0, 1):
                path = os.path.join(folder, f"kvco_{band}_{code}_{side}.dat")
                table = load(path)
                time = column(table, "time", path)
                vtune = float(np.median(column(table, "vtune", path)[time > time[-1] - 20e-9]))
                points.append((vtune, cell_frequency(table, path)))
            (low, f_low), (high, f_high) = points
            if max(abs(low), abs(high)) > KVCO_CENTRE:
                raise MeasureError(f"kvco_{band}_{code}: tune {low:.3f} V and {high:.3f} V, not within "
                                   f"{KVCO_CENTRE} V of the centre")
            if abs(high - low) < TUNE_STEP_MIN:
                raise MeasureError(f"kvco_{band}_{code}: tune differs by {1e3 * (high - low):.1f} mV between its runs")
            if f_low is None or f_high is None:
                continue
            emit(f"kvco_{name}_mhz_v", (f_high - f_low) / 1e6 / (high - low))


def held_tune(table, path, tune):
    """Refuse a run whose differential tune was not held at the asked value."""
    held = float(np.median(column(table, "vtune", path)))
    if abs(held - tune) > TUNE_STEP_MIN:
        raise MeasureError(f"{path}: tune {held:.3f} V, expected {tune} V")


def ring_swings(table, path, f, cycles=SWING_CYCLES):
    """Settled swing of each of the eight ring nodes, or None when one still moves."""
    time = column(table, "time", path)
    every = []
    for node in [f"p{k}" for k in range(4)] + [f"n{k}" for k in range(4)]:
        value = swing(time, column(table, node, path), 1.0 / f, cycles)
        if value is None:
            note(f"{path}: swing of {node} not settled")
            return None
        every.append(value)
    return every


def swing_runs():
    """Band, code and tune of each swing run: every code at tune 0, and the tune ends where the swing is
    least or greatest."""
    runs = [(band, code, 0.0) for band in (0, 1) for code in range(8)]
    for band, codes in SWING_TUNE_HIGH.items():
        runs += [(band, code, TUNE_RAIL) for code in codes]
    for band, codes in SWING_TUNE_LOW.items():
        runs += [(band, code, -TUNE_RAIL) for code in codes]
    return runs


def swing_file(band, code, tune):
    """Run file by band, code and tune, 0 for -0.4 V, 1 for 0 and 2 for +0.4 V, as the deck names it."""
    return f"swing_{band}_{code}_{int(round(tune / TUNE_RAIL)) + 1}.dat"


def emit_swing_extremes(spans, least_name, most_name):
    """Print the least and the greatest node swing over settings keyed by band, code and tune, and where."""
    least = min(spans, key=lambda key: spans[key][0])
    most = max(spans, key=lambda key: spans[key][1])
    emit(least_name, 1e3 * spans[least][0])
    emit(most_name, 1e3 * spans[most][1])
    note(f"least swing at band {least[0]} code {least[1]} tune {least[2]:+.1f} V, "
         f"greatest at band {most[0]} code {most[1]} tune {most[2]:+.1f} V")


def bench_swing(folder):
    """Least and greatest cell swing over every code of both bands at tune 0 and over the tune ends at the
    codes where the swing is least or greatest, each run from a disabled start."""
    spans = {}
    for band, code, tune in swing_runs():
        path = os.path.join(folder, swing_file(band, code, tune))
        table = load(path)
        held_tune(table, path, tune)
        f = cell_frequency(table, path, cycles=SWING_CYCLES)
        if f is None:
            return
        every = ring_swings(table, path, f)
        if every is None:
            return
        spans[band, code, tune] = (min(every), max(every))
    emit_swing_extremes(spans, "min_mv", "max_mv")


def bench_phase(folder, name="phase", target=PHASE_TARGET_MHZ):
    path = os.path.join(folder, f"{name}.dat")
    table = load(path)
    time = column(table, "time", path)
    vdd = float(np.median(column(table, "vdd", path)))
    code = int(round(float(np.median(column(table, "code", path)))))
    vtune = float(np.median(column(table, "vtune", path)))
    f, mismatch = frequency(time, column(table, "out0", path), 0.5 * vdd)
    emit("code", code, "{:d}")
    emit("vtune", vtune)
    if f is None:
        note(f"no settled frequency (window mismatch {mismatch})")
        return None
    emit("f_mhz", f / 1e6)
    if abs(f / 1e6 - target) > PHASE_FREQ_TOLERANCE * target:
        note(f"{f / 1e6:.2f} MHz is more than 1% from {target} MHz, so no figure follows")
        return None
    if abs(vtune) > TUNE_RAIL - TUNE_RAIL_MARGIN:
        note(f"vtune {vtune:.3f} V is within 10 mV of a rail, so no figure follows")
        return None
    return table, time, vdd, f


def bench_phase_errors(folder):
    found = bench_phase(folder)
    if found is None:
        return
    table, time, vdd, f = found
    late = time >= time[-1] - 2 * WINDOW_CYCLES / f
    edges = [crossings(time[late], column(table, f"out{k}")[late], 0.5 * vdd, "rise") for k in range(OUTPUTS)]
    errors = spacing_errors(edges, 1.0 / f)
    if errors is None:
        note("an output has no edge in the window")
        return
    for k, error in enumerate(errors):
        emit(f"err{k}_deg", error)
    emit("err_max_deg", max(abs(error) for error in errors))


def bench_power(folder):
    found = bench_phase(folder, "power", POWER_TARGET_MHZ)
    if found is None:
        return
    table, time, vdd, f = found
    current = column(table, "isupply")
    edges = crossings(time, column(table, "out0"), 0.5 * vdd, "rise")
    start, end = edges[-1 - WINDOW_CYCLES], edges[-1]
    window = (time >= start) & (time <= end)
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    emit("p_mw", 1e3 * vdd * average)


def bench_start(folder):
    for setting in ("low0", "high7"):
        path = os.path.join(folder, f"start_{setting}.dat")
        table = load(path)
        time = column(table, "time", path)
        enable = crossings(time, column(table, "en", path), 0.5 * float(np.median(column(table, "vdd", path))))
        delayed = crossings(time, column(table, "en_d", path), 0.5 * float(np.median(column(table, "vdd", path))))
        if not len(enable) or not len(delayed):
            note(f"{path}: en or en_d never rises")
            continue
        t = start_time(time, column(table, "p0", path) - column(table, "n0", path), enable[0])
        if t is None:
            note(f"{path}: the ring has not started, or has no settled period and swing")
        else:
            emit("t_start_ns", 1e9 * t)
        # Compare the bus once en_d has closed the filter with its level before enable
        shift = level_shift(time, column(table, "bus", path), enable[0], delayed[0] + BUS_SETTLE, BUS_SPAN)
        if shift is None:
            note(f"{path}: no bus level before enable or after en_d")
        else:
            emit("bus_step_mv", 1e3 * abs(shift))


def read_limits(path):
    """vbp and the amplifier output with its load gate forced to either side, from the replica bench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    fields = open(path).read().split()
    if len(fields) != 4 or fields[0] != "vbp":
        raise MeasureError(f"{path}: unparsed line: {' '.join(fields)}")
    try:
        vbp, first, second = (float(field) for field in fields[1:])
    except ValueError:
        raise MeasureError(f"{path}: unparsed line: {' '.join(fields)}") from None
    if not all(math.isfinite(value) for value in (vbp, first, second)):
        raise MeasureError(f"{path}: values that are not finite")
    return vbp, min(first, second), max(first, second)


def vbp_margin(vbp, lowest, highest):
    """Distance of vbp from the nearer amplifier limit; negative when vbp lies outside them."""
    return min(vbp - lowest, highest - vbp)


def bench_replica(folder):
    for setting in (0, 1, 2, 3):
        vbp, lowest, highest = read_limits(os.path.join(folder, f"replica_{setting}_limits.txt"))
        emit("vbp_v", vbp)
        emit("vbp_margin_mv", 1e3 * vbp_margin(vbp, lowest, highest))
        path = os.path.join(folder, f"replica_{setting}.dat")
        table = load(path)
        freq = column(table, "frequency", path)
        gain = column(table, "loop_re", path) + 1j * column(table, "loop_im", path)
        ugf, margin = loop_margins(freq, gain)
        if ugf is None:
            note(f"{path}: the loop gain never falls through unity")
            continue
        emit("ugf_mhz", ugf / 1e6)
        emit("pm_deg", margin)


def read_bias_dc(path, settings=16):
    """Lines 'range R code C bus V vbn_raw V', one a setting, from the bias hold bench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8 or fields[0::2] != ["range", "code", "bus", "vbn_raw"]:
            raise MeasureError(f"{path}: unparsed line: {line.strip()}")
        try:
            values = [float(field) for field in fields[1::2]]
        except ValueError:
            raise MeasureError(f"{path}: unparsed line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: values that are not finite")
        rows.append(values)
    if len(rows) != settings:
        raise MeasureError(f"{path}: {len(rows)} settings, expected {settings}")
    return rows


def bench_bias_dc(folder):
    rows = read_bias_dc(os.path.join(folder, "bias_dc.txt"))
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    note(f"worst at range {worst[0]:.0f} code {worst[1]:.0f}: bus {worst[2]:.5f} V, vbn_raw {worst[3]:.5f} V")
    emit("bus_error_mv", 1e3 * abs(worst[2] - worst[3]))


def bench_range_change(folder, run=70e-9):
    """The bus when en rises after each range change, against vbn_raw settled late in the enabled run that follows."""
    path = os.path.join(folder, "range_change.dat")
    table = load(path)
    time = column(table, "time", path)
    vdd = float(np.median(column(table, "vdd", path)))
    rises = crossings(time, column(table, "en", path), 0.5 * vdd, "rise")
    if len(rises) != 3:
        raise MeasureError(f"{path}: {len(rises)} rising edges of en, expected 3")
    errors = []
    for rise in rises[1:]:
        held = float(np.interp(rise, time, column(table, "bus", path)))
        settled = float(np.interp(rise + run - 2e-9, time, column(table, "vbn_raw", path)))
        errors.append(abs(held - settled))
    emit("bus_error_mv", 1e3 * max(errors))


def range_enable_file(old, new, code, tune):
    """Run file by band before and after en, code and tune end, 0 for -0.4 V and 2 for +0.4 V."""
    return f"range_enable_{old}{new}{code}{int(round(tune / TUNE_RAIL)) + 1}.dat"


def single_enable(table, path):
    """Time of the one rise of en at vdd/2."""
    time = column(table, "time", path)
    vdd = float(np.median(column(table, "vdd", path)))
    rises = crossings(time, column(table, "en", path), 0.5 * vdd, "rise")
    if len(rises) != 1:
        raise MeasureError(f"{path}: {len(rises)} rising edges of en, expected 1")
    return float(rises[0])


def bench_range_enable(folder):
    """Swing, start time and vbp at en after a range change with en low for 500 ns, against an enable from a
    settled bias at the new range."""
    for old, new, code, tune in RANGE_ENABLE_RUNS:
        setting = f"band {new} code {code} tune {tune:+.1f} V"
        reference_path = os.path.join(folder, range_enable_file(new, new, code, tune))
        reference = load(reference_path)
        path = os.path.join(folder, range_enable_file(old, new, code, tune))
        table = load(path)
        times = {}
        for name, record, where in (("reference", reference, reference_path), ("run", table, path)):
            held_tune(record, where, tune)
            vdd = float(np.median(column(record, "vdd", where)))
            held = float(column(record, "range", where)[-1])
            if abs(held - new * vdd) > 0.1 * vdd:
                raise MeasureError(f"{where}: range at {held:.3f} V at the end, expected band {new}")
            times[name] = single_enable(record, where)

        # Settled swing of the reference, and the run's own swing and frequency
        reference_time = column(reference, "time", reference_path)
        reference_diff = column(reference, "p0", reference_path) - column(reference, "n0", reference_path)
        settled = final_amplitude(reference_time, reference_diff, times["reference"])
        f = cell_frequency(table, path, cycles=SWING_CYCLES)
        f_reference = cell_frequency(reference, reference_path, cycles=SWING_CYCLES)
        if f is None or f_reference is None:
            return
        every = ring_swings(table, path, f)
        if every is None:
            return
        note(f"band {old} to {new}, {setting}: {f / 1e6:.1f} MHz after the change against "
             f"{f_reference / 1e6:.1f} MHz from a settled bias")
        emit("swing_mv", 1e3 * min(every))
        emit("swing_mv", 1e3 * max(every))

        # Start time against 90% of the settled amplitude of p0 - n0
        time = column(table, "time", path)
        diff = column(table, "p0", path) - column(table, "n0", path)
        start = reach_time(time, diff, times["run"], START_SHARE * settled)
        if start is None:
            start = float(time[-1] - times["run"])
            note(f"band {old} to {new}: |p0 - n0| never reaches {START_SHARE:.0%} of the settled "
                 f"{1e3 * settled:.0f} mV; printed as the {1e9 * start:.0f} ns that the run lasts after en")
        emit("t_start_ns", 1e9 * start)

        # vbp at en against its value at en from a settled bias
        vbp = float(np.interp(times["run"], time, column(table, "vbp", path)))
        vbp_settled = float(np.interp(times["reference"], reference_time, column(reference, "vbp", reference_path)))
        emit("vbp_error_mv", 1e3 * (vbp - vbp_settled))


def settle_time(time, value, start, tolerance=POWER_UP_TOLERANCE, path="data"):
    """Time after start from which value stays within tolerance of its mean over the last 5% of the record.

    A record whose last quarter still moves by more than half the tolerance is refused."""
    final = float(value[time >= time[-1] - 0.05 * (time[-1] - start)].mean())
    late = time >= time[-1] - 0.25 * (time[-1] - start)
    if np.abs(value[late] - final).max() > 0.5 * tolerance:
        raise MeasureError(f"{path}: still moving by more than {0.5e3 * tolerance:.2f} mV in its last quarter")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - start) if outside[-1] + 1 < len(time) else float(time[-1] - start)


def bench_power_up(folder, settings=(0, 1)):
    """Time after vdd reaches its final value until vbp, the bus and vbt stay within 0.5 mV, with en low."""
    waits = []
    for setting in settings:
        path = os.path.join(folder, f"power_up_{setting}.dat")
        table = load(path)
        time = column(table, "time", path)
        vdd = column(table, "vdd", path)
        final = float(vdd[-1])
        up = np.nonzero(vdd >= 0.999 * final)[0]
        if not len(up) or final < 0.5:
            raise MeasureError(f"{path}: vdd never comes up")
        start = float(time[up[0]])
        for line in POWER_UP_LINES:
            wait = settle_time(time, column(table, line, path), start, path=path)
            note(f"setting {setting}: {line} within {1e3 * POWER_UP_TOLERANCE:.1f} mV {1e6 * wait:.1f} us after vdd")
            waits.append((wait, setting, line))
    worst = max(waits)
    note(f"last: {worst[2]} at setting {worst[1]}")
    emit("wait_us", 1e6 * worst[0])


def bench_sweep(folder, tunes=(-0.4, 0.0, 0.4)):
    """Frequency and least and greatest node swing at every code and tune point of both bands, each run
    from a disabled start, and the least overlap of adjacent codes."""
    grid = {}
    spans = {}
    for band, name in enumerate(("low", "high")):
        for code in range(8):
            for index, tune in enumerate(tunes):
                path = os.path.join(folder, f"sweep_{band}_{code}_{index}.dat")
                table = load(path)
                held_tune(table, path, tune)
                f = cell_frequency(table, path)
                if f is None:
                    continue
                grid[band, code, index] = f
                emit(f"f_{name}_{code}_{index}_mhz", f / 1e6)
                every = ring_swings(table, path, f)
                if every is not None:
                    spans[band, code, tune] = (min(every), max(every))
                    emit(f"swing_min_{name}_{code}_{index}_mv", 1e3 * min(every))
                    emit(f"swing_max_{name}_{code}_{index}_mv", 1e3 * max(every))
    if len(spans) == 16 * len(tunes):
        emit_swing_extremes(spans, "swing_min_mv", "swing_max_mv")
    else:
        note(f"{16 * len(tunes) - len(spans)} runs have no settled swing, so no least or greatest")
    overlaps = []
    for band, name in enumerate(("low", "high")):
        for code in range(7):
            top, bottom = (band, code, len(tunes) - 1), (band, code + 1, 0)
            if top in grid and bottom in grid:
                overlaps.append((grid[top] - grid[bottom]) / 1e6)
                emit(f"overlap_{name}_{code}_mhz", overlaps[-1])
    if len(overlaps) == 14:
        emit("overlap_min_mhz", min(overlaps))
    else:
        note(f"{14 - len(overlaps)} code pairs have no settled frequency, so no least overlap")


def bench_settle(folder, early=(52e-9, 92e-9)):
    """Frequency over an early window against the frequency at the end of a long run."""
    path = os.path.join(folder, "settle.dat")
    table = load(path)
    time = column(table, "time", path)
    ring = column(table, "p0", path)
    early_window = (time >= early[0]) & (time <= early[1])
    f_early = cell_frequency({"time": time[early_window], "p0": ring[early_window]}, path)
    f_late = cell_frequency(table, path)
    if f_early is None or f_late is None:
        return
    emit("f_early_mhz", f_early / 1e6)
    emit("f_late_mhz", f_late / 1e6)
    emit("settle_error_pct", 100 * (f_early - f_late) / f_late)


BENCHES = {
    "function": bench_function,
    "band": bench_band,
    "kvco": bench_kvco,
    "swing": bench_swing,
    "phase": bench_phase_errors,
    "power": bench_power,
    "start": bench_start,
    "replica": bench_replica,
    "bias_dc": bench_bias_dc,
    "range_change": bench_range_change,
    "range_enable": bench_range_enable,
    "power_up": bench_power_up,
    "sweep": bench_sweep,
    "settle": bench_settle,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
