#!/usr/bin/env python3
# Phase spacing spread of mismatch runs

import math
import sys
from pathlib import Path

import numpy as np

import measure

OUTPUTS = measure.OUTPUTS
STAGES = OUTPUTS // 2


class SpreadError(Exception):
    pass


def sample_errors(path):
    """Spacing errors of one run's eight outputs, in degrees, and its frequency in Hz."""
    try:
        table = measure.load(str(path))
        time = measure.column(table, "time", str(path))
        vdd = float(np.median(measure.column(table, "vdd", str(path))))
        f, mismatch = measure.frequency(time, measure.column(table, "out0", str(path)), 0.5 * vdd)
        if f is None:
            raise SpreadError(f"{path}: no settled frequency at out0 (window mismatch {mismatch})")
        late = time >= time[-1] - 2 * measure.WINDOW_CYCLES / f
        edges = [measure.crossings(time[late], measure.column(table, f"out{k}", str(path))[late], 0.5 * vdd, "rise")
                 for k in range(OUTPUTS)]
    except measure.MeasureError as error:
        raise SpreadError(str(error)) from None
    errors = measure.spacing_errors(edges, 1.0 / f)
    if errors is None:
        raise SpreadError(f"{path}: an output has no edge in the window")
    return np.array(errors), f


def offsets(errors):
    """Each output's phase offset from its ideal place, with the mean over the outputs removed."""
    errors = np.asarray(errors, dtype=float)
    placed = np.concatenate([[0.0], np.cumsum(errors[:-1])])
    return placed - placed.mean()


def split(offset):
    """The part that out k and out k+4 share (one stage's delay), and half their difference (one path's)."""
    offset = np.asarray(offset, dtype=float)
    first, second = offset[:STAGES], offset[STAGES:]
    return 0.5 * (first + second), 0.5 * (first - second)


def sigmas(rows):
    """Sample sigma of each column over the rows (one row a sample)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise SpreadError(f"a sigma needs at least two samples, got {rows.shape[0] if rows.ndim else 0}")
    return rows.std(axis=0, ddof=1)


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(math.sqrt(np.mean(values ** 2)))


def rss(values):
    return float(math.sqrt(sum(value ** 2 for value in values)))


def statistics(errors):
    """Spread of a group's samples, from one row of eight spacing errors a sample."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != OUTPUTS:
        raise SpreadError(f"expected {OUTPUTS} spacing errors a sample, got shape {errors.shape}")
    placed = np.array([offsets(row) for row in errors])
    parts = [split(row) for row in placed]
    spacing = sigmas(errors)
    worst = int(np.argmax(spacing))
    return {
        "samples": errors.shape[0],
        "spacing": spacing,
        "spacing_rms": rms(spacing),
        "spacing_worst": float(spacing[worst]),
        "spacing_worst_at": worst,
        "offset": sigmas(placed),
        "offset_rms": rms(sigmas(placed)),
        "stage_rms": rms(sigmas([common for common, _ in parts])),
        "path_rms": rms(sigmas([difference for _, difference in parts])),
    }


def read_group(folder):
    """Spacing errors and frequencies of every sample in a group's folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder}: missing")
    samples = sorted(folder.glob("seed*"), key=lambda path: int(path.name[4:]))
    if not samples:
        raise SpreadError(f"{folder}: no samples")
    errors, frequencies = [], []
    for sample in samples:
        row, f = sample_errors(sample / "phase.dat")
        errors.append(row)
        frequencies.append(f)
    return np.array(errors), np.array(frequencies)


def design_of(folder):
    path = Path(folder) / "design"
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    return path.read_text().strip()


def report(base, groups, whole="all"):
    """Table of each group's spread and the root-sum-square of the groups against the whole."""
    base = Path(base)
    names = [group for group in groups if (base / group).is_dir()] + [whole] * (base / whole).is_dir()
    if not names:
        raise SpreadError(f"{base}: no group folders")
    designs = {name: design_of(base / name) for name in names}
    if len(set(designs.values())) > 1:
        raise SpreadError(f"groups were run on different netlists: {designs}")

    commits = sorted({(base / name / "commit").read_text().strip() for name in names
                      if (base / name / "commit").is_file()})

    # Read every group's samples
    found = {}
    for name in names:
        errors, frequencies = read_group(base / name)
        found[name] = (statistics(errors), frequencies)
        print(f"spread: {name}, {len(frequencies)} samples read", file=sys.stderr, flush=True)

    # Tabulate the groups
    lines = [f"Phase spacing sigma by device group, degrees (design {next(iter(designs.values()))}, "
             f"commit {', '.join(commits) or 'unknown'})", "",
             f"{'group':<10} {'samples':>7} {'f MHz':>15} {'spacing':>8} {'worst':>10} {'offset':>7} "
             f"{'stage':>7} {'path':>7}"]
    for name in names:
        figures, frequencies = found[name]
        lines.append(f"{name:<10} {figures['samples']:>7d} {frequencies.min() / 1e6:7.1f}-{frequencies.max() / 1e6:<7.1f} "
                     f"{figures['spacing_rms']:8.3f} {figures['spacing_worst']:6.3f} ({figures['spacing_worst_at']}) "
                     f"{figures['offset_rms']:7.3f} {figures['stage_rms']:7.3f} {figures['path_rms']:7.3f}")

    # Compare the groups' root-sum-square with the whole
    parts = [name for name in groups if name in found]
    if parts and whole in found:
        total = {key: rss(found[name][0][key] for name in parts)
                 for key in ("spacing_rms", "offset_rms", "stage_rms", "path_rms")}
        lines.append(f"{'rss':<10} {'':>7} {'':>15} {total['spacing_rms']:8.3f} {'':>10} {total['offset_rms']:7.3f} "
                     f"{total['stage_rms']:7.3f} {total['path_rms']:7.3f}")
        missing = [name for name in groups if name not in found]
        if missing:
            lines.append(f"rss leaves out groups not run: {', '.join(missing)}")
        whole_spacing = found[whole][0]["spacing_rms"]
        lines.append("")
        lines.append("share of the whole's spacing variance: " + ", ".join(
            f"{name} {100 * (found[name][0]['spacing_rms'] / whole_spacing) ** 2:.0f}%" for name in parts))
    lines.append("")
    lines.append("spacing: RMS over the eight spacings of each spacing's sigma; worst: the largest (its index k, "
                 "out k to out k+1)")
    lines.append("offset: RMS of each output's offset sigma; stage: the part out k and out k+4 share; "
                 "path: half their difference")
    return "\n".join(lines)
