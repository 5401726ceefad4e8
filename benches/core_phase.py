#!/usr/bin/env python3
# Ring core node spacing

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (PHASE_FREQ_TOLERANCE, PHASE_TARGET_MHZ, WINDOW_CYCLES, MeasureError,  # noqa: E402
                     column, crossings, emit, load, note, settled_period, spacing_errors)

NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
SWING_TARGET_MV = 450.0
SWING_TOLERANCE = 0.03


def complement(node):
    return ("n" if node[0] == "p" else "p") + node[1:]


def node_edges(table, time, window, path):
    """Rising zero crossings of each node against its complement, in ring order."""
    edges = []
    for node in NODES:
        difference = column(table, node, path) - column(table, complement(node), path)
        edges.append(crossings(time[window], difference[window], 0.0, "rise"))
    return edges


def smallest_swing(table, time, window, path):
    return min(np.ptp(column(table, node, path)[window]) for node in NODES)


def measure(folder):
    path = os.path.join(folder, "core.dat")
    table = load(path)
    time = column(table, "time", path)

    # Frequency from the settled differential crossings of the first stage
    first = column(table, "p0", path) - column(table, "n0", path)
    period, mismatch = settled_period(crossings(time, first, 0.0, "rise"))
    emit("vbus", float(np.median(column(table, "vbus", path))))
    if period is None:
        note(f"no settled frequency (window mismatch {mismatch}), so no figure follows")
        return
    f_mhz = 1e-6 / period
    emit("f_mhz", f_mhz)
    window = time >= time[-1] - 2 * WINDOW_CYCLES * period
    swing_mv = 1e3 * smallest_swing(table, time, window, path)
    emit("swing_min_mv", swing_mv)
    if abs(f_mhz - PHASE_TARGET_MHZ) > PHASE_FREQ_TOLERANCE * PHASE_TARGET_MHZ:
        note(f"{f_mhz:.2f} MHz is more than 1% from {PHASE_TARGET_MHZ} MHz, so no figure follows")
        return

    # The replica holds the swing at 0.45 V, so a spacing at another swing would not be the VCO's
    if abs(swing_mv - SWING_TARGET_MV) > SWING_TOLERANCE * SWING_TARGET_MV:
        note(f"least swing {swing_mv:.1f} mV is more than 3% from {SWING_TARGET_MV:g} mV, so no figure follows")
        return

    # Spacing of each node after the one before, against 45 degrees
    errors = spacing_errors(node_edges(table, time, window, path), period)
    if errors is None:
        note("a node has no crossing in the window")
        return
    for k, error in enumerate(errors):
        emit(f"err{k}_deg", error)
    emit("err_max_deg", max(abs(error) for error in errors))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        measure(folder)
    except MeasureError as error:
        print(f"core_phase.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
