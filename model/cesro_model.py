#!/usr/bin/env python3
# CESRO behavioural model

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import cesro_noise  # noqa: E402
import measure  # noqa: E402
import node_caps  # noqa: E402

CELLS = 4
BASE_UNITS = 6
CODES = tuple(range(8))
BANDS = (0, 1)
BAND_NAMES = {0: "low", 1: "high"}
TUNE_RAIL = 0.4
TUNE_POINTS = (-0.4, 0.0, 0.4)
TUNE_CODES = (0, 7)
TARGET_HZ = 433e6
TARGET_BAND = 1
CALIBRATIONS = tuple({"rng": band, "code": code, "vt": 0.0} for band in (0, 1) for code in (0, 7))
REFERENCE_CURRENT = 300e-6
EXPONENT_SPAN = 1.0
CURVE_TUNES = np.linspace(-TUNE_RAIL, TUNE_RAIL, 9)
BIAS_CODE = 5
COMMON_MODE_DROP = 0.24
TUNE_MID = 0.6
CODE_BITS = 3
RAIL_LINE = "let rail = @vsupply[dc]"
D2C_SPAN_HZ = (50e6, 2e9)
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
SPACING = 360.0 / (2 * CELLS)

# Devices of one delay cell side that set its delay: instance, kind, role, count per cell. A tail
# unit's bias comes from the code-1 leg at code 5, because the always-on units are an instance
# array whose bracketed names ngspice cannot probe.
CELL_DEVICES = (
    ("xm1", "nmos", "pair", 2),
    ("xm3", "pmos", "load", 2),
    ("xm5", "pmos", "diode", 2),
    ("xml10", "nmos", "tail", 1),
    ("xmt", "nmos", "tune", 1),
)


class ModelError(Exception):
    pass


# Tail current

def text_rows(path):
    """Line number, fields and text of each non-empty line of a run's text output."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if fields:
                yield number, fields, line.strip()


def read_dc(path):
    """Rows of band, code, tune, tail current (A) and replica low level (V) from the DC run."""
    rows = {}
    for number, fields, line in text_rows(path):
        try:
            if len(fields) != 6:
                raise ValueError
            band, code = int(fields[0]), int(fields[1])
            vt, current, low, vdd = (float(field) for field in fields[2:])
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line: {line}") from None
        if band not in BANDS or code not in CODES or not all(map(math.isfinite, (vt, current, low, vdd))):
            raise ModelError(f"{path}:{number}: unparsed line: {line}")
        key = (band, code, round(vt, 3))
        if key in rows:
            raise ModelError(f"{path}:{number}: band {band} code {code} tune {vt} V twice")
        rows[key] = {"current": current, "swing": vdd - low}
    return rows


def needed_points():
    points = [(band, code, 0.0) for band in BANDS for code in CODES]
    points += [(band, code, vt) for band in BANDS for code in TUNE_CODES for vt in TUNE_POINTS if vt != 0.0]
    return points


class TailCurrent:
    """I(band, code, vt) = I_unit(band) * (6 + code + e_code) + I_tune(band, vt)."""

    def __init__(self, rows):
        missing = [point for point in needed_points() if point not in rows]
        if missing:
            raise ModelError(f"DC run lacks {len(missing)} settings, first band {missing[0][0]} "
                             f"code {missing[0][1]} tune {missing[0][2]} V")
        self.unit = {}
        self.tune_centre = {}
        self.code_error = {}
        self.tune_step = {}
        for band in BANDS:
            currents = np.array([rows[(band, code, 0.0)]["current"] for code in CODES])
            units = BASE_UNITS + np.array(CODES, dtype=float)

            # Fit the unit and the tune stage's centre current over the eight codes
            unit, centre = np.polyfit(units, currents, 1)
            if not unit > 0:
                raise ModelError(f"{BAND_NAMES[band]} band: unit current {unit * 1e6:.3g} uA")
            self.unit[band] = unit
            self.tune_centre[band] = centre
            self.code_error[band] = (currents - centre) / unit - units

            # Average the tune stage's steering over the end codes
            steps = []
            for vt in TUNE_POINTS:
                steps.append(np.mean([rows[(band, code, round(vt, 3))]["current"] - rows[(band, code, 0.0)]["current"]
                                      for code in TUNE_CODES]))
            self.tune_step[band] = np.array(steps)
            if not np.all(np.diff(self.tune_step[band]) > 0):
                raise ModelError(f"{BAND_NAMES[band]} band: tail current does not rise with tune")

    def tune(self, band, vt):
        if abs(vt) > TUNE_RAIL + 1e-9:
            raise ModelError(f"tune {vt} V outside +/-{TUNE_RAIL} V")
        return self.tune_centre[band] + float(np.interp(vt, TUNE_POINTS, self.tune_step[band]))

    def __call__(self, band, code, vt):
        units = BASE_UNITS + code + self.code_error[band][code]
        return self.unit[band] * units + self.tune(band, vt)


class Swing:
    """V_sw(I) of the replica, a straight line through every DC setting."""

    def __init__(self, rows):
        currents = np.array([row["current"] for row in rows.values()])
        swings = np.array([row["swing"] for row in rows.values()])
        if len(rows) < 2 or np.ptp(currents) <= 0:
            raise ModelError("replica swing needs at least two tail currents")
        if not np.all((swings > 0.05) & (swings < 1.2)):
            raise ModelError(f"replica swing {swings.min():.3g} to {swings.max():.3g} V")
        self.slope, self.offset = np.polyfit(currents, swings, 1)

    def __call__(self, current):
        return self.offset + self.slope * current


# Node capacitance and frequency

def read_d2c(path):
    """Converter input capacitance (F) against frequency (Hz) from the AC run."""
    table = measure.load(path)
    freq = measure.column(table, "frequency", path)
    cap = measure.column(table, "cap", path)
    if np.any(np.diff(freq) <= 0) or np.any(cap <= 0):
        raise ModelError(f"{path}: frequency not rising or capacitance not positive")
    return freq, cap


class Ring:
    """f = I / (2 N C_m V_ring(I)), with C_m = C_core(band) + C_d2c(f) and V_ring = V_sw(I) (I / I_ref)^g(band).

    The ring does not reach the replica's DC swing at speed, so its amplitude, and the charge that
    each transition moves, follows the tail current by its own law in each band. C_core and g of
    each band are solved from two runs of that band, at codes 0 and 7 with tune 0."""

    def __init__(self, tail, swing, d2c, core_cap=None, exponent=None):
        self.tail = tail
        self.swing = swing
        self.d2c_freq, self.d2c_cap = d2c
        self.core_cap = dict(core_cap or {})
        self.exponent = dict(exponent or {})

    def converter_cap(self, freq):
        if not self.d2c_freq[0] <= freq <= self.d2c_freq[-1]:
            raise ModelError(f"{freq / 1e6:.4g} MHz outside the converter's AC run")
        return float(np.interp(math.log(freq), np.log(self.d2c_freq), self.d2c_cap))

    def ring_swing(self, current, band):
        return self.swing(current) * (current / REFERENCE_CURRENT) ** self.exponent[band]

    def calibrate(self, band, runs):
        """C_core and g of one band from (setting, measured Hz) of two runs at different currents."""
        if len(runs) != 2:
            raise ModelError(f"{BAND_NAMES.get(band, band)} band: {len(runs)} calibration runs, expected 2")
        points = []
        for setting, measured_hz in runs:
            if setting["rng"] != band or not measured_hz > 0:
                raise ModelError(f"calibration run {setting} at {measured_hz} Hz for the {BAND_NAMES.get(band, band)} band")
            current = self.tail(band, setting["code"], setting["vt"])
            points.append((current, measured_hz, current / (2 * CELLS * measured_hz * self.swing(current))))
        if abs(points[0][0] - points[1][0]) < 0.05 * max(points[0][0], points[1][0]):
            raise ModelError(f"{BAND_NAMES.get(band, band)} band: calibration currents too close")

        # Each run gives C_m (I / I_ref)^g = I / (2 N f V_sw); both must share one C_core
        def core(exponent, point):
            current, freq, charge = point
            return charge / (current / REFERENCE_CURRENT) ** exponent - self.converter_cap(freq)

        mismatch = lambda exponent: core(exponent, points[0]) - core(exponent, points[1])  # noqa: E731
        if mismatch(-EXPONENT_SPAN) * mismatch(EXPONENT_SPAN) > 0:
            raise ModelError(f"{BAND_NAMES.get(band, band)} band: no swing exponent within +/-{EXPONENT_SPAN} fits "
                             "the calibration runs")
        exponent = brentq(mismatch, -EXPONENT_SPAN, EXPONENT_SPAN, xtol=1e-6)
        cap = core(exponent, points[0])
        if not cap > 0:
            raise ModelError(f"calibration gives a core capacitance of {cap * 1e15:.3g} fF")
        self.core_cap[band] = cap
        self.exponent[band] = exponent
        return cap, exponent

    def frequency_of_current(self, current, band):
        if band not in self.core_cap:
            raise ModelError(f"ring frequency of the {BAND_NAMES.get(band, band)} band asked before calibration")
        core_cap = self.core_cap[band]
        rate = current / (2 * CELLS * self.ring_swing(current, band))

        # Solve f (C_core + C_d2c(f)) = I / (2 N V_ring) on the converter's span
        low, high = self.d2c_freq[0], self.d2c_freq[-1]
        balance = lambda freq: freq * (core_cap + self.converter_cap(freq)) - rate  # noqa: E731
        if balance(low) > 0 or balance(high) < 0:
            raise ModelError(f"tail current {current * 1e6:.4g} uA gives a frequency outside the AC run")
        return brentq(balance, low, high, xtol=1.0)

    def frequency(self, band, code, vt):
        return self.frequency_of_current(self.tail(band, code, vt), band)


def least_overlap(ring, bands=BANDS):
    """Least overlap (Hz) of adjacent codes over the bands, with its band and lower code."""
    worst = None
    for band in bands:
        for code in CODES[:-1]:
            top = ring.frequency(band, code, TUNE_RAIL)
            bottom = ring.frequency(band, code + 1, -TUNE_RAIL)
            if worst is None or top - bottom < worst[0]:
                worst = (top - bottom, band, code)
    return worst


def pick_setting(ring, target=TARGET_HZ, band=TARGET_BAND):
    """Code and tune for the target frequency, the code whose tune lands nearest the centre.

    When no code reaches the target, the nearer end of the band is returned with reached False."""
    choices = []
    for code in CODES:
        low = ring.frequency(band, code, -TUNE_RAIL)
        high = ring.frequency(band, code, TUNE_RAIL)
        if low <= target <= high:
            vt = brentq(lambda v: ring.frequency(band, code, v) - target, -TUNE_RAIL, TUNE_RAIL, xtol=1e-5)
            choices.append((abs(vt), code, vt))
    if choices:
        _, code, vt = min(choices)
        return {"rng": band, "code": code, "vt": round(vt, 4), "reached": True}
    if target < ring.frequency(band, CODES[0], -TUNE_RAIL):
        return {"rng": band, "code": CODES[0], "vt": -TUNE_RAIL, "reached": False}
    if target > ring.frequency(band, CODES[-1], TUNE_RAIL):
        return {"rng": band, "code": CODES[-1], "vt": TUNE_RAIL, "reached": False}
    raise ModelError(f"{target / 1e6:.4g} MHz falls in a gap between codes of the {BAND_NAMES[band]} band")


def write_curves(ring, path):
    """Model frequency of every code of both bands over the tune range, for the datasheet's plots."""
    with open(path, "w") as handle:
        handle.write("band,code,vt,f_mhz\n")
        for band in BANDS:
            for code in CODES:
                for vt in CURVE_TUNES:
                    handle.write(f"{band},{code},{vt:.3f},{ring.frequency(band, code, float(vt)) / 1e6:.5g}\n")


def to_target_db(measured_hz, target=TARGET_HZ):
    """Phase noise change from the measured carrier to the target at the same offset."""
    if not measured_hz > 0:
        raise ModelError(f"phase noise run at {measured_hz} Hz")
    return 20 * math.log10(target / measured_hz)


def checkpoints(setting_433):
    """The four band edges and the target setting, named."""
    points = []
    for band in BANDS:
        points.append((f"{BAND_NAMES[band]}_bottom", {"rng": band, "code": 0, "vt": -TUNE_RAIL}))
        points.append((f"{BAND_NAMES[band]}_top", {"rng": band, "code": 7, "vt": TUNE_RAIL}))
    points.append(("target", setting_433))
    return points


def worst_error(predicted, measured):
    """Largest |model - transistors| / transistors in percent, and its checkpoint."""
    if set(predicted) != set(measured) or not measured:
        raise ModelError(f"checkpoints {sorted(predicted)} against {sorted(measured)}")
    worst = None
    for name in predicted:
        if not measured[name] > 0:
            raise ModelError(f"checkpoint {name}: measured {measured[name]} Hz")
        error = 100 * abs(predicted[name] - measured[name]) / measured[name]
        if worst is None or error > worst[0]:
            worst = (error, name)
    return worst


# Phase spacing

def stage_delays(caps):
    """Relative delay of each stage from its two output nodes' capacitance."""
    return np.array([0.5 * (caps[f"p{k}"] + caps[f"n{k}"]) for k in range(CELLS)])


def spacing_errors(stage_caps, node_total):
    """Spacing error (degrees) of out k to out k+1, each set by the delay of stage k+1 mod 4.

    stage_caps holds each stage's extracted wiring; node_total is the whole node capacitance."""
    extra = np.asarray(stage_caps, dtype=float)
    delays = (node_total + extra - extra.mean()) / node_total
    errors = []
    for k in range(2 * CELLS):
        errors.append(SPACING * (delays[(k + 1) % CELLS] - 1.0))
    return np.array(errors)


def read_mismatch_coefficients(path):
    """Kit's Pelgrom coefficients: delvto in V um and factuo in um, for nmos and pmos."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    text = open(path).read()
    result = {}
    for kind in ("nmos", "pmos"):
        result[kind] = {}
        for name in ("delvto", "factuo"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
            if match is None:
                raise ModelError(f"{path}: no sg13g2_lv_{kind}_{name}_mm")
            result[kind][name] = float(match.group(1))
    return result


def device_sigma(device, coefficients):
    """Relative current sigma of one device at its bias: (gm/Id) sigma_Vt and sigma_beta, in quadrature."""
    area = device["w"] * device["l"] * 1e12
    if not area > 0 or not device["id"] > 0 or not device["gm"] > 0:
        raise ModelError(f"device {device['name']}: area {area} um2, id {device['id']}, gm {device['gm']}")
    kit = coefficients[device["kind"]]
    threshold = device["gm"] / device["id"] * kit["delvto"] / math.sqrt(area)
    mobility = kit["factuo"] / math.sqrt(area)
    return math.hypot(threshold, mobility)


def stage_sigma_deg(devices, coefficients, swing):
    """Sigma (degrees) of one stage's delay against the others.

    The tail's current error moves the whole stage delay, a load's error moves one side's charge
    current, so half of it reaches the differential crossing, and the pair's offset moves the
    crossing by its share of the differential swing."""
    by_role = {device["role"]: device for device in devices}
    missing = [role for role in ("pair", "load", "diode", "tail", "tune") if role not in by_role]
    if missing:
        raise ModelError(f"no operating point for {', '.join(missing)}")

    # Tail: every unit leg on, plus the tune leg
    tail = by_role["tail"]
    tune = by_role["tune"]
    tail_var = tail["units"] * (tail["id"] * device_sigma(tail, coefficients)) ** 2
    tail_var += (tune["id"] * device_sigma(tune, coefficients)) ** 2
    tail_current = tail["units"] * tail["id"] + tune["id"]
    tail_rel = math.sqrt(tail_var) / tail_current

    # Loads: each side's bias PMOS and diode, shared by current
    load, diode = by_role["load"], by_role["diode"]
    side = load["id"] + diode["id"]
    side_rel = math.hypot(load["id"] * device_sigma(load, coefficients),
                          diode["id"] * device_sigma(diode, coefficients)) / side
    load_rel = side_rel / math.sqrt(2)

    # Pair offset against the differential swing
    pair = by_role["pair"]
    offset = math.sqrt(2) * device_sigma(pair, coefficients) / (pair["gm"] / pair["id"])
    offset_deg = math.degrees(offset / swing)

    delay_deg = SPACING * math.hypot(tail_rel, load_rel)
    return math.hypot(delay_deg, offset_deg)


def spacing_sigma_deg(stage_sigma):
    """Sigma of one spacing: a stage's own error less the mean of the four, which the period absorbs."""
    return stage_sigma * math.sqrt(1.0 - 1.0 / CELLS)


def read_devices(path):
    """Operating points of the delay cell's devices: name, w, l, id, gm per line."""
    known = {name: (kind, role, count) for name, kind, role, count in CELL_DEVICES}
    devices = []
    for number, fields, line in text_rows(path):
        try:
            if len(fields) != 5 or fields[0] not in known:
                raise ValueError
            w, l, current, gm = (abs(float(field)) for field in fields[1:])
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line: {line}") from None
        kind, role, _ = known[fields[0]]
        devices.append({"name": fields[0], "kind": kind, "role": role, "w": w, "l": l, "id": current, "gm": gm})
    if len(devices) != len(CELL_DEVICES):
        raise ModelError(f"{path}: {len(devices)} devices, expected {len(CELL_DEVICES)}")
    return devices


# Decks

def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in KIT_OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise ModelError(f"{path}: missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def includes(root, header, netlist):
    return [f".include {header}", f".include {netlist}"]


def device_probe(name, kind):
    return f"@n.xcell.{name}.nsg13_lv_{kind}"


def setting_lines(setting, pwl):
    """Set the harness sources to one setting, as the harness derives them from rng, code and vt.

    Altering the sources takes the place of alterparam, whose reset parses the whole netlist again
    for every setting. pwl is set for the transient harness, whose code and tune sources are PWL."""
    def alter(source, value):
        return f"alter @{source}[pwl] = [ 0 {value} 1 {value} ]" if pwl else f"alter {source} dc = {value}"

    lines = [f"let level = {setting['rng']} * rail", "alter vrange dc = $&level"]
    for bit in range(CODE_BITS):
        lines += [f"let level = {(setting['code'] >> bit) & 1} * rail", alter(f"vcode{bit}", "$&level")]
    lines.append(alter("vtunep", f"{TUNE_MID + setting['vt'] / 2:.6g}"))
    lines.append(alter("vtunen", f"{TUNE_MID - setting['vt'] / 2:.6g}"))
    return lines


def dc_deck(root, header, netlist, device_code):
    """Tail current, replica low level, cell operating points and the converter's input admittance."""
    lines = ["CESRO model: tail current, replica swing and converter input"] + includes(root, header, netlist)
    lines += [".param code=0 rng=0 vt=0", f".include {root}/benches/harness_dc.spice",
              "xctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd 0 cesro_ctrl",
              "xbias iref range bypass refill plate vbn_raw bus vref vbtail vdd 0 cesro_bias",
              "xtune vtune_p vtune_n vbtail vdd range vbt vdd 0 cesro_tune",
              "xreplica vref vbp vbp bus vbt g1 g2 g4 bypass en_d plate vbtail vdd 0 cesro_replica",
              "* one delay cell at the crossing, its tail current measured where it leaves through vss",
              f"vcm vdd cm {COMMON_MODE_DROP}",
              "xcell cm cm cm cm vbp bus vbt on0 on1 on2 on4 0 0 vdd sink cesro_delay",
              "vsink sink 0 0",
              "* one converter on the crossing level, driven on one input",
              f"vin inp_dc cm 0 ac 1",
              "xd2c inp_dc cm outp outn en en_d vdd 0 cesro_d2c",
              "cloadp outp 0 12f", "cloadn outn 0 12f",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    lines.append(RAIL_LINE)
    for band in BANDS:
        for code in CODES:
            tunes = TUNE_POINTS if code in TUNE_CODES else (0.0,)
            for vt in tunes:
                lines += setting_lines({"rng": band, "code": code, "vt": vt}, pwl=False)
                lines += ["op",
                          "let current = i(vsink)", "let low = v(xreplica.low)", "let supply = v(vdd)",
                          f'echo "{band} {code} {vt} $&current $&low $&supply" >> dc.txt']
                if band == TARGET_BAND and code == device_code and vt == 0.0:
                    for name, kind, _, _ in CELL_DEVICES:
                        probe = device_probe(name, kind)
                        lines += [f"let w = {probe}[w]", f"let l = {probe}[l]", f"let id = {probe}[ids]",
                                  f"let gm = {probe}[gm]", f'echo "{name} $&w $&l $&id $&gm" >> devices.txt']
                    lines += [f"ac dec 20 {D2C_SPAN_HZ[0]:.4g} {D2C_SPAN_HZ[1]:.4g}",
                              "let cap = imag(-i(vin)) / (2 * pi * real(frequency))", "wrdata d2c.dat cap"]
                lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_loop(name, tlast):
    """Run one setting from a disabled start and stop once the reader's two windows of four periods agree.

    The deck judges the last nine rising crossings of p0 - n0 at 0 V, those that measured_frequency()
    reads. A window that reaches back into the start-up counts as unsettled, since it may hold too few edges."""
    return [
        "delete all", "save xdut.p0 xdut.n0",
        f"let tlast = {tlast:.4g}", "let tcheck = tlast - 25n", "stop when time = $&tcheck",
        "tran 20p $&tlast 0 80p",
        "set settled = 0",
        "repeat 6",
        "  if $settled < 1",
        "    let ring = v(xdut.p0) - v(xdut.n0)",
        "    let tnow = time[length(time) - 1]",
        "    meas tran settle_ninth when ring=0 rise=last",
        "    let before = settle_ninth - 1p",
        "    meas tran settle_eighth when ring=0 rise=last to=$&before",
        "    let period = settle_ninth - settle_eighth",
        "    let pa = 1",
        "    let pb = 2",
        "    if settle_ninth - 8.5 * period > 32e-9",
        "      * step back to the reader's fifth and first crossings (a miscount leaves the windows a period apart)",
        "      let before = settle_ninth - 3.5 * period",
        "      meas tran settle_fifth when ring=0 rise=last to=$&before",
        "      let before = settle_fifth - 3.5 * period",
        "      meas tran settle_first when ring=0 rise=last to=$&before",
        "      let pa = settle_fifth - settle_first",
        "      let pb = settle_ninth - settle_fifth",
        "    end",
        "    if abs(pa - pb) < 0.001 * pb",
        "      set settled = 1",
        "    else",
        "      let tlater = tnow + 5n",
        "      if tlater < tlast - 1p",
        "        stop when time = $&tlater",
        "        resume",
        "      else",
        "        resume",
        "        set settled = 1",
        "      end",
        "    end",
        "  end",
        "end",
        "let diff = v(xdut.p0) - v(xdut.n0)",
        f"wrdata {name}.dat diff",
        "destroy all",
    ]


def run_length(expected_hz):
    """Longest run a setting can need: 105 ns at 150 MHz, 73 ns at 600 MHz."""
    return 62e-9 + 6.5e-6 / (expected_hz / 1e6)


def transient_deck(root, header, netlist, settings):
    """cesro_osc at each named setting, each from a disabled start."""
    lines = ["CESRO model: oscillator frequency at named settings"] + includes(root, header, netlist)
    lines += [".param code=0 rng=0 vt=0", f".include {root}/spice/cesro_osc.spice",
              f".include {root}/benches/osc_loads.spice", f".include {root}/benches/harness.spice",
              "xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc",
              "* Factor with KLU: on the extracted core it ran the low band's bottom in 26 s against 61 s,",
              "* with the same frequency. A step of at most 80 ps moved the frequency by 0.12% against 40 ps.",
              ".options klu",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines.append(RAIL_LINE)
    for name, setting, expected_hz in settings:
        lines += setting_lines(setting, pwl=True)
        lines += settle_loop(name, run_length(expected_hz))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, text):
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    print(f"model: run {deck}", flush=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    print(f"model: {deck} took {used:.1f} CPU seconds", flush=True)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"{deck} failed, see {log}")


def measured_frequency(path):
    table = measure.load(path)
    time = measure.column(table, "time", path)
    diff = measure.column(table, "diff", path)
    freq, mismatch = measure.frequency(time, diff, level=0.0)
    if freq is None:
        shown = "no two windows" if mismatch is None else f"windows {100 * mismatch:.2f}% apart"
        raise ModelError(f"{path}: ring not settled ({shown})")
    return freq


def core_subckt(netlist):
    """The extracted cesro_core alone, for its node capacitances."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt cesro_core .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ModelError(f"{netlist}: no cesro_core")
    return match.group(0) + "\n"


# Bench

def run(folder, root, header, netlist):
    spiceinit(folder)

    # Measure currents, swing, converter input and device bias
    simulate(folder, "dc.sp", dc_deck(root, header, netlist, BIAS_CODE))
    rows = read_dc(os.path.join(folder, "dc.txt"))
    tail = TailCurrent(rows)
    swing = Swing(rows)
    ring = Ring(tail, swing, read_d2c(os.path.join(folder, "d2c.dat")))
    for band in BANDS:
        name = BAND_NAMES[band]
        print(f"unit_ua_{name} = {tail.unit[band] * 1e6:.4g}")
        print(f"tune_centre_ua_{name} = {tail.tune_centre[band] * 1e6:.4g}")
        print(f"tune_span_ua_{name} = {(tail.tune_step[band][-1] - tail.tune_step[band][0]) * 1e6:.4g}")
        print(f"dac_error_units_{name} = {np.max(np.abs(tail.code_error[band])):.3g}")
    print(f"swing_mv_at_200ua = {1e3 * swing(200e-6):.4g}")
    print(f"swing_mv_at_500ua = {1e3 * swing(500e-6):.4g}")

    # Calibrate each band's node capacitance and swing law on two oscillator runs, the target band first
    for band in (TARGET_BAND, 1 - TARGET_BAND):
        points = [point for point in CALIBRATIONS if point["rng"] == band]
        names = [f"calibration_{BAND_NAMES[band]}_{point['code']}" for point in points]
        settings = [(name, point, 150e6 if point["code"] == 0 else 300e6) for name, point in zip(names, points)]
        simulate(folder, f"calibration_{BAND_NAMES[band]}.sp", transient_deck(root, header, netlist, settings))
        runs = []
        for name, point in zip(names, points):
            calibration_hz = measured_frequency(os.path.join(folder, f"{name}.dat"))
            runs.append((point, calibration_hz))
            print(f"{name}_mhz = {calibration_hz / 1e6:.5g}")
        core_cap, exponent = ring.calibrate(band, runs)
        print(f"core_cap_{BAND_NAMES[band]}_ff = {core_cap * 1e15:.4g}")
        print(f"swing_exponent_{BAND_NAMES[band]} = {exponent:.3g}")

        # Stop at a gap between codes: code_overlap fails here anyway, and the other runs would cost
        # about four CPU-minutes more, at every corner of a fault run too
        overlap, gap_band, code = least_overlap(ring, bands=(band,))
        if overlap < 0:
            print(f"note: the {BAND_NAMES[gap_band]} band leaves a gap between codes {code} and {code + 1}, "
                  "so the other band, the checkpoints and the phase noise are not run")
            print(f"overlap_mhz = {overlap / 1e6:.4g}")
            return
    write_curves(ring, os.path.join(folder, "model_curves.csv"))

    # Predict the overlap of adjacent codes and the target setting
    overlap, band, code = least_overlap(ring)
    print(f"note: least overlap in the {BAND_NAMES[band]} band between codes {code} and {code + 1}")
    print(f"overlap_mhz = {overlap / 1e6:.4g}")
    setting = pick_setting(ring)
    if not setting["reached"]:
        print(f"note: the model's {BAND_NAMES[TARGET_BAND]} band does not reach {TARGET_HZ / 1e6:.4g} MHz, "
              "so its nearer end stands in")
    print(f"code_433 = {setting['code']}")
    print(f"vt_433 = {setting['vt']:.4g}")
    print(f"f_433_mhz = {ring.frequency(setting['rng'], setting['code'], setting['vt']) / 1e6:.5g}")

    # Phase noise at the target setting, whose run also gives the transistors' frequency there
    noise = cesro_noise.estimate(folder, root, header, netlist,
                                 {"rng": setting["rng"], "code": setting["code"], "vt": setting["vt"]})
    for key in ("pn_dbc_hz", "f_hz", "sources", "isf"):
        if key not in noise:
            raise ModelError(f"phase noise result lacks {key}")
    # Scale to 433 MHz: every source moves the frequency in proportion to it, so the phase noise at a
    # fixed offset goes as the carrier squared
    shift = to_target_db(float(noise["f_hz"]))
    print(f"note: phase noise at {noise['f_hz'] / 1e6:.5g} MHz, an estimate from .noise, "
          f"{shift:+.2f} dB to {TARGET_HZ / 1e6:.4g} MHz")
    print(f"pn_dbc_hz = {float(noise['pn_dbc_hz']) + shift:.4g}")
    for source, value in noise["sources"].items():
        print(f"pn_{source}_dbc_hz = {float(value) + shift:.4g}")
    for name, value in noise["isf"].items():
        print(f"isf_{name} = {float(value):.4g}")

    # Compare with the transistors at the band edges and the target setting
    points = checkpoints(setting)
    predicted = {name: ring.frequency(point["rng"], point["code"], point["vt"]) for name, point in points}
    edges = [(name, point, predicted[name]) for name, point in points if name != "target"]
    simulate(folder, "checkpoints.sp", transient_deck(root, header, netlist, edges))
    measured = {name: measured_frequency(os.path.join(folder, f"{name}.dat")) for name, _, _ in edges}
    measured["target"] = float(noise["f_hz"])
    for name, _ in points:
        print(f"note: {name}: model {predicted[name] / 1e6:.2f} MHz, transistors {measured[name] / 1e6:.2f} MHz")
    error, where = worst_error(predicted, measured)
    print(f"note: largest error at {where}")
    print(f"f_error_pct = {error:.3g}")

    # Spacing from the extracted node capacitance and from mismatch
    core_path = os.path.join(folder, "core_extracted.spice")
    with open(core_path, "w") as handle:
        handle.write(core_subckt(netlist))
    caps = node_caps.node_caps(core_path, list(RING_NODES))
    target_hz = predicted["target"]
    node_total = ring.core_cap[TARGET_BAND] + ring.converter_cap(target_hz)
    systematic = spacing_errors(stage_delays(caps), node_total)
    print(f"spacing_sys_deg = {np.max(np.abs(systematic)):.3g}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    coefficients = read_mismatch_coefficients(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models",
                                                           MISMATCH_LIB))
    devices = read_devices(os.path.join(folder, "devices.txt"))
    for device in devices:
        if device["role"] == "tail":
            device["units"] = BASE_UNITS + setting["code"]
    if setting["code"] != BIAS_CODE:
        print(f"note: device bias taken at code {BIAS_CODE}, the target setting is code {setting['code']}")
    stage = stage_sigma_deg(devices, coefficients, swing(tail(TARGET_BAND, setting["code"], setting["vt"])))
    print("note: spacing sigma of the delay cells alone, converters and buffers left out")
    print(f"spacing_sigma_deg = {spacing_sigma_deg(stage):.3g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("cesro_model.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        run(folder, ROOT, header, netlist)
    except (ModelError, cesro_noise.NoiseError, measure.MeasureError, node_caps.NetlistError, OSError) as error:
        print(f"cesro_model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
