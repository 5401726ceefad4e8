#!/usr/bin/env python3
# Short en-low pulse check

import os
import sys

import numpy as np

import measure

LOW_FRACTION = 0.1


def pulse_edges(table, vdd, path):
    """Second rise of en and the rise of en_d that follows it."""
    time = measure.column(table, "time", path)
    rises = measure.crossings(time, measure.column(table, "en", path), 0.5 * vdd, "rise")
    if len(rises) != 2:
        raise measure.MeasureError(f"{path}: {len(rises)} rising edges of en, expected 2")
    delayed = measure.crossings(time, measure.column(table, "en_d", path), 0.5 * vdd, "rise")
    delayed = delayed[delayed > rises[1]]
    if not len(delayed):
        raise measure.MeasureError(f"{path}: en_d never rises after the second rise of en")
    return rises[1], delayed[0]


def outputs_held(table, vdd, start, end, path):
    """Outputs that stay below 10% of vdd from start to end."""
    time = measure.column(table, "time", path)
    window = (time >= start) & (time <= end)
    held = 0
    for k in range(measure.OUTPUTS):
        if measure.column(table, f"out{k}", path)[window].max() < LOW_FRACTION * vdd:
            held += 1
    return held


def bench_en_pulse(folder):
    path = os.path.join(folder, "en_pulse.dat")
    table = measure.load(path)
    time = measure.column(table, "time", path)
    vdd = float(np.median(measure.column(table, "vdd", path)))
    rise, delayed = pulse_edges(table, vdd, path)
    measure.emit("en_d_delay_ns", 1e9 * (delayed - rise))
    held = outputs_held(table, vdd, rise, delayed, path)
    measure.emit("outputs_held", held, "{:d}")

    # Count outputs in phase order over the last two windows
    f, mismatch = measure.frequency(time, measure.column(table, "out0", path), 0.5 * vdd)
    if f is None:
        measure.note(f"no settled frequency at out0 (window mismatch {mismatch}), so no outputs count")
        return
    start = time[-1] - 2 * measure.WINDOW_CYCLES / f
    if start < delayed:
        measure.note("the measuring windows reach back before en_d, so no outputs count")
        return
    ordered = measure.outputs_ok(table, vdd, start, 1.0 / f, path)
    measure.emit("outputs_ok", ordered, "{:d}")
    measure.emit("pulse_ok", min(held, ordered), "{:d}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        bench_en_pulse(folder)
    except measure.MeasureError as error:
        print(f"enable.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
