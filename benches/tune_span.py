#!/usr/bin/env python3
# Tune span in high-band unit steps

import os
import sys

import numpy as np

TUNE_POINTS = np.round(np.arange(-0.4, 0.4001, 0.05), 3)
CENTRE_STEP = 0.05


class SpanError(Exception):
    pass


def read_sweep(path):
    """Tail current (A) against vtune for codes 0 and 1, from lines of code, vtune and current."""
    if not os.path.isfile(path):
        raise SpanError(f"{path}: missing")
    sweeps = {0: {}, 1: {}}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                code, vtune, current = int(fields[0]), round(float(fields[1]), 3), float(fields[2])
            except (ValueError, IndexError):
                raise SpanError(f"{path}:{number}: unparsed line: {line.strip()}") from None
            if len(fields) != 3 or code not in sweeps or not np.isfinite(current):
                raise SpanError(f"{path}:{number}: unparsed line: {line.strip()}")
            if vtune in sweeps[code]:
                raise SpanError(f"{path}:{number}: code {code} at vtune {vtune} V twice")
            sweeps[code][vtune] = current
    for code, sweep in sweeps.items():
        missing = [float(point) for point in TUNE_POINTS if float(point) not in sweep]
        if missing:
            raise SpanError(f"{path}: code {code} has no point at vtune {missing}")
    return sweeps


def span(sweeps):
    """Steered current, one unit leg's current, their ratio and the centre slope (A/V)."""
    base, step = sweeps[0], sweeps[1]
    steered = base[0.4] - base[-0.4]
    unit = step[0.0] - base[0.0]
    if unit <= 0:
        raise SpanError(f"one unit leg adds {unit * 1e6:.3g} uA, so there is no step to compare with")
    slope = (base[CENTRE_STEP] - base[-CENTRE_STEP]) / (2 * CENTRE_STEP)
    return {"tune_span": steered / unit, "span_ua": steered * 1e6, "unit_ua": unit * 1e6,
            "slope_ua_v": slope * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = span(read_sweep(os.path.join(folder, "tune_dc.txt")))
    except SpanError as error:
        print(f"tune_span.py: {error}", file=sys.stderr)
        return 1
    for name in ("span_ua", "unit_ua", "slope_ua_v", "tune_span"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
