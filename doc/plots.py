#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
BANDS = {0: "low band", 1: "high band"}
NODES = [f"p{k}" for k in range(4)] + [f"n{k}" for k in range(4)]
SIZE = (6.4, 4.0)
DPI = 90


class PlotError(Exception):
    pass


def folder(run, bench, corner):
    path = os.path.join(run, bench, corner)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: missing")
    return path


def save(figure, out, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


# Transistor points

def swing_run(run, corner, band, code, tune=0.0):
    path = os.path.join(folder(run, "swing", corner), measure.swing_file(band, code, tune))
    table = measure.load(path)
    time = measure.column(table, "time", path)
    f = measure.cell_frequency(table, path, cycles=measure.SWING_CYCLES)
    if f is None:
        raise PlotError(f"{path}: no settled frequency")
    swings = []
    for node in NODES:
        value = measure.swing(time, measure.column(table, node, path), 1.0 / f, measure.SWING_CYCLES)
        if value is None:
            raise PlotError(f"{path}: swing of {node} not settled")
        swings.append(value)
    return f, swings


def edge_points(run, corner, band):
    """(code, vt, f) of the band bench's two edges."""
    bench = "band_low" if band == 0 else "band_high"
    points = []
    for name, code, vt in (("f_min", 0, -0.4), ("f_max", 7, 0.4)):
        path = os.path.join(folder(run, bench, corner), f"{name}.dat")
        table = measure.load(path)
        f, _ = measure.frequency(measure.column(table, "time", path), measure.column(table, "p0", path))
        if f is None:
            raise PlotError(f"{path}: no settled frequency")
        points.append((code, vt, f))
    return points


# Model curves

def model_curves(run, corner):
    """Rows of band, code, vt, f_mhz that the model bench wrote."""
    path = os.path.join(folder(run, "model", corner), "model_curves.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                rows.append((int(row["band"]), int(row["code"]), float(row["vt"]), float(row["f_mhz"])))
            except (KeyError, ValueError):
                raise PlotError(f"{path}: unparsed row {row}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def model_sources(run, corner):
    """Phase noise of each source from the model bench's log."""
    path = os.path.join(folder(run, "model", corner), "command.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    text = open(path).read()
    sources = {name: float(value) for name, value in re.findall(r"^pn_(\w+)_dbc_hz = (\S+)$", text, re.M)}
    total = re.search(r"^pn_dbc_hz = (\S+)$", text, re.M)
    if not sources or total is None:
        raise PlotError(f"{path}: no phase noise lines")
    return float(total.group(1)), sources


# Plots

def plot_frequency(run, model_run, out, caption):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.0), sharey=True)
    for band, axis in zip((0, 1), axes):
        for corner in CORNERS:
            colour = COLOURS[corner]
            rows = [row for row in model_curves(model_run, corner) if row[0] == band]
            for code in range(8):
                line = sorted((vt, f) for b, c, vt, f in rows if c == code)
                if line:
                    axis.plot([code + vt / 0.8 for vt, _ in line], [f for _, f in line], color=colour, lw=0.8,
                              label=corner if code == 0 else None)
            centre = [swing_run(run, corner, band, code)[0] / 1e6 for code in range(8)]
            axis.plot(range(8), centre, "o", color=colour, ms=3)
            for code, vt, f in edge_points(run, corner, band):
                axis.plot(code + vt / 0.8, f / 1e6, "s", color=colour, ms=3)
        axis.set_title(BANDS[band])
        axis.set_xlabel("code + vtune / 0.8 V")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].legend(fontsize=7)
    save(figure, out, "frequency.png", caption + "; lines model, points transistors at tune 0 and the band edges")


def plot_swing(run, out, caption):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for band, marker in ((0, "o-"), (1, "s--")):
            least = [1e3 * min(swing_run(run, corner, band, code)[1]) for code in range(8)]
            axis.plot(range(8), least, marker, color=COLOURS[corner], ms=3, lw=0.8,
                      label=f"{corner} {BANDS[band]}")
    axis.axhline(300, color="grey", lw=0.8)
    axis.axhline(700, color="grey", lw=0.8)
    axis.set_xlabel("code (tune 0)")
    axis.set_ylabel("least cell swing (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, out, "swing.png", caption)


def plot_outputs(run, out, caption):
    path = os.path.join(folder(run, "phase", "tt"), "phase.dat")
    table = measure.load(path)
    time = measure.column(table, "time", path)
    vdd = float(np.median(measure.column(table, "vdd", path)))
    f, _ = measure.frequency(time, measure.column(table, "out0", path), 0.5 * vdd)
    if f is None:
        raise PlotError(f"{path}: no settled frequency")
    late = time >= time[-1] - 2.0 / f
    figure, axis = plt.subplots(figsize=SIZE)
    for k in range(measure.OUTPUTS):
        axis.plot(1e9 * (time[late] - time[late][0]), measure.column(table, f"out{k}", path)[late] + 1.4 * k,
                  lw=0.8, color="black")
        axis.text(-0.15, 1.4 * k + 0.3, f"out{k}", ha="right", fontsize=7)
    axis.set_xlabel(f"time (ns), {f / 1e6:.1f} MHz")
    axis.set_yticks([])
    save(figure, out, "outputs.png", caption + ", tt, 50 fF on each output")


def plot_noise(model_run, out, caption):
    total, sources = model_sources(model_run, "tt")
    names = sorted(sources, key=sources.get)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.barh(names, [sources[name] + 160 for name in names], left=-160, color="grey")
    axis.axvline(total, color="black", lw=1.0, label=f"total {total:.1f}")
    axis.axvline(-98, color="tab:red", lw=0.8, ls="--", label="limit -98")
    axis.set_xlabel("phase noise at 1 MHz offset from 433 MHz (dBc/Hz), each source alone")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="x")
    save(figure, out, "phase_noise.png", caption + ", tt, estimate from .noise")


def plot_schematic(cell, out):
    """The cell's xschem drawing, through SVG, with the light colour scheme."""
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    with tempfile.TemporaryDirectory() as scratch:
        svg = os.path.join(scratch, f"{cell}.svg")
        subprocess.run(["xschem", "-q", "--no_x", "--rcfile", rc, "--tcl", "set dark_colorscheme 0", "--svg",
                        "--plotfile", svg, os.path.join(ROOT, "cells", f"{cell}.sch")],
                       check=True, capture_output=True, timeout=120)
        if not os.path.isfile(svg):
            raise PlotError(f"xschem wrote no drawing of {cell}")
        path = os.path.join(out, f"{cell}.png")
        if os.path.exists(path):
            os.remove(path)

        # Take the picture despite a non-zero status: ImageMagick's own SVG reader gives up on the
        # deepest groups of xschem's drawing with a warning and still renders the schematic
        result = subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "90", "-background", "white",
                                 "-flatten", svg, path], capture_output=True, text=True, timeout=120)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise PlotError(f"convert wrote no picture of {cell}: {result.stderr.strip()}")
        if result.returncode != 0:
            print(f"plots: convert: {result.stderr.strip()}", flush=True)
    print(f"plots: wrote {path}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", help="spec folder of a signoff run of signoff/cesro.toml")
    parser.add_argument("name", help="the run's name for the captions, for example its commit")
    parser.add_argument("--model", help="spec folder of the model bench's runs, if not the same run")
    parser.add_argument("--model-name", help="the model runs' name for the captions")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv[1:])
    os.makedirs(args.out, exist_ok=True)
    caption = f"run {args.name}"
    model_run = args.model or args.run
    model_caption = f"run {args.model_name or args.name}"
    try:
        plot_frequency(args.run, model_run, args.out, f"points {caption}, lines {model_caption}")
        plot_swing(args.run, args.out, caption)
        plot_outputs(args.run, args.out, caption)
        plot_noise(model_run, args.out, model_caption)
        plot_schematic("cesro_delay", args.out)
    except (PlotError, measure.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
