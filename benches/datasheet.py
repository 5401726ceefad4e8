#!/usr/bin/env python3
# CESRO datasheet figures

import os
import sys

import numpy as np

import measure

PUSHING_SUPPLIES = (1.14, 1.26)
SUPPLY_TOLERANCE = 1e-3
TUNE_POINTS = (-0.4, 0.0, 0.4)
TUNE_TOLERANCE = 1e-3


def pushing(folder, supplies=PUSHING_SUPPLIES):
    """Frequency at each supply, each from a disabled start, and the slope between the two in MHz/V."""
    found = []
    for index, supply in enumerate(supplies):
        path = os.path.join(folder, f"pushing_{index}.dat")
        table = measure.load(path)
        held = float(np.median(measure.column(table, "supply", path)))
        if abs(held - supply) > SUPPLY_TOLERANCE:
            raise measure.MeasureError(f"{path}: supply {held:.4f} V, expected {supply} V")
        f = measure.cell_frequency(table, path)
        if f is None:
            raise measure.MeasureError(f"{path}: no settled frequency at {supply} V")
        measure.emit(f"f_{index}_mhz", f / 1e6)
        found.append((held, f))
    (low, f_low), (high, f_high) = found
    measure.emit("pushing_mhz_v", (f_high - f_low) / 1e6 / (high - low))


def read_tune_current(path, points=TUNE_POINTS):
    """Rows of vtune and the current into vtune_p and vtune_n, one a tune point, in the order of points."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(open(path), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path}:{number}: expected vtune and two currents")
        rows.append(values)
    if len(rows) != len(points):
        raise measure.MeasureError(f"{path}: {len(rows)} tune points, expected {len(points)}")
    for (vtune, _, _), point in zip(rows, points):
        if abs(vtune - point) > TUNE_TOLERANCE:
            raise measure.MeasureError(f"{path}: tune {vtune:.4f} V, expected {point} V")
    return rows


def tune_current(folder):
    rows = read_tune_current(os.path.join(folder, "tune_current.txt"))
    for index, (_, into_p, into_n) in enumerate(rows):
        measure.emit(f"i_p_{index}_na", 1e9 * into_p)
        measure.emit(f"i_n_{index}_na", 1e9 * into_n)
    measure.emit("i_max_na", 1e9 * max(max(abs(into_p), abs(into_n)) for _, into_p, into_n in rows))


READERS = {"pushing": pushing, "tune_current": tune_current}


def main(argv):
    if len(argv) != 2 or argv[1] not in READERS:
        print(f"usage: datasheet.py {{{'|'.join(READERS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"datasheet: reading {argv[1]} in {folder}")
    try:
        READERS[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
