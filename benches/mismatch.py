#!/usr/bin/env python3
# Phase spacing mismatch by device group

import argparse
import concurrent.futures
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import spread

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
CELLS = ROOT / "build" / "cells"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
RESISTORS = ("rppd", "rhigh")

# Groups outside the delay cell, by leaf cell
CELL_GROUPS = {
    "cesro_d2c": "converter",
    "cesro_outbuf": "buffer",
    "cesro_bias": "bias",
    "cesro_replica": "bias",
    "cesro_tune": "bias",
    "cesro_ctrl": "bias",
}
GROUPS = ["pair", "loads", "tails", "node", "converter", "buffer", "bias"]
SAMPLES = {"none": 2, "pair": 10, "loads": 12, "tails": 10, "node": 6, "converter": 12, "buffer": 6, "bias": 4,
           "all": 12}
WORKERS = 2
MINUTES = 30


class RunError(Exception):
    pass


def device_lines(text):
    """Instance lines of the kit's devices, as (index, name, nodes, model)."""
    found = []
    for index, line in enumerate(text.split("\n")):
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        model_at = next((at for at, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[model_at]
        if model not in KIT_MODELS:
            raise RunError(f"{words[0]}: model {model} is not one of the kit's devices")
        found.append((index, words[0], words[1:model_at], model))
    return found


def delay_group(name, nodes, model):
    """Group of a delay cell device, from its kind and its gate."""
    if model == "sg13_lv_pmos" or model in RESISTORS:
        return "loads"
    if model == "cap_cmim":
        return "node"
    gate = nodes[1]
    if gate in ("inp", "inn"):
        return "pair"
    if gate in ("outp", "outn", "hold_p", "hold_n"):
        return "node"
    return "tails"


def group_of(cell, name, nodes, model):
    if cell == "cesro_delay":
        return delay_group(name, nodes, model)
    if cell not in CELL_GROUPS:
        raise RunError(f"{cell}: leaf cell without a mismatch group")
    return CELL_GROUPS[cell]


def restore(text):
    """A leaf netlist as a subcircuit: xschem comments out the top cell's .subckt and .ends."""
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    if ".subckt" not in text or ".ends" not in text:
        raise RunError("a leaf netlist has no .subckt and .ends")
    return text


def leaf_netlists():
    paths = sorted(CELLS.glob("*.spice"))
    if not paths:
        raise RunError(f"no netlists in {CELLS}; run make netlists")
    return {path.stem: restore(path.read_text()) for path in paths}


def with_group(cell, text, group):
    """The netlist with every device outside the group drawn at its nominal value (mm_ok=0)."""
    lines = text.split("\n")
    for index, name, nodes, model in device_lines(text):
        if group == "none" or group != "all" and group_of(cell, name, nodes, model) != group:
            lines[index] += " mm_ok=0"
    return "\n".join(lines)


def census(netlists):
    """Device count of each group."""
    counts = {group: 0 for group in GROUPS}
    for cell, text in netlists.items():
        for _, name, nodes, model in device_lines(text):
            counts[group_of(cell, name, nodes, model)] += 1
    return counts


def header(seed, pdk):
    models = MODELS.format(pdk=pdk)
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".option seed={seed}",
        ".temp 25",
        ".param vdd=1.2",
    ])


def spiceinit(pdk):
    osdi = OSDI.format(pdk=pdk)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(Path(osdi).glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def deck(folder, seed, pdk):
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    includes = "\n".join(f".include {path}" for path in sorted((folder / "cells").glob("*.spice")))
    return f"{title}\n{header(seed, pdk)}\n{includes}\n{rest}"


def design_key(netlists):
    """Hash of everything a sample simulates but its mismatch switches."""
    digest = hashlib.sha256(DECK.read_bytes())
    for name in ("cesro_core", "cesro_osc", "cesro_vco"):
        digest.update((ROOT / "spice" / f"{name}.spice").read_bytes())
    digest.update((ROOT / "benches" / "harness.spice").read_bytes())
    for cell in sorted(netlists):
        digest.update(netlists[cell].encode())
    return digest.hexdigest()[:16]


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def prepare(group, folder, netlists, pdk):
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    for cell, text in netlists.items():
        (folder / "cells" / f"{cell}.spice").write_text(with_group(cell, text, group))
    (folder / "design").write_text(design_key(netlists) + "\n")
    (folder / "commit").write_text(commit() + "\n")


def simulate(folder, seed, pdk):
    sample = folder / f"seed{seed}"
    sample.mkdir(parents=True, exist_ok=True)
    for stale in ("phase.dat", "run.log"):
        (sample / stale).unlink(missing_ok=True)
    (sample / ".spiceinit").write_text(spiceinit(pdk))
    (sample / "run.sp").write_text(deck(folder, seed, pdk))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(sample), PDK="ihp-sg13g2", PDK_ROOT=pdk)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sample, env=env, capture_output=True, text=True,
                              timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise RunError(f"{sample}: ngspice ran past {MINUTES} minutes") from None
    (sample / "run.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).split("\n")
                if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode != 0 or problems:
        raise RunError(f"{sample}: ngspice failed: {(problems or ['exit code %d' % done.returncode])[0]}")
    return time.time() - start


def run_groups(groups, samples, base, pdk, workers):
    netlists = leaf_netlists()
    counts = census(netlists)
    jobs = []
    for group in groups:
        folder = base / group
        prepare(group, folder, netlists, pdk)
        count = samples or SAMPLES[group]
        devices = {"all": sum(counts.values()), "none": 0}.get(group, counts.get(group))
        print(f"mismatch: {group}, {devices} devices in the leaf cells, {count} samples", flush=True)
        jobs += [(group, folder, seed) for seed in range(1, count + 1)]

    # Run the samples
    print(f"mismatch: {len(jobs)} runs on {workers} workers", flush=True)
    failed = []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, folder, seed, pdk): (group, seed) for group, folder, seed in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            group, seed = futures[future]
            try:
                seconds = future.result()
                print(f"mismatch: {done}/{len(jobs)} {group} seed {seed} in {seconds / 60:.1f} min", flush=True)
            except RunError as error:
                failed.append(str(error))
                print(f"mismatch: {done}/{len(jobs)} {group} seed {seed} FAILED: {error}", flush=True)
    if failed:
        raise RunError(f"{len(failed)} runs failed, first: {failed[0]}")


def main(argv):
    parser = argparse.ArgumentParser(description="Phase spacing sigma by device group")
    parser.add_argument("--groups", default=",".join(["all"] + GROUPS), help="comma-separated groups to run")
    parser.add_argument("--samples", type=int, default=0, help="samples a group (default: the group's own)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in the folder")
    options = parser.parse_args(argv[1:])
    base = Path(options.folder)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    groups = [group for group in options.groups.split(",") if group]
    unknown = [group for group in groups if group not in GROUPS + ["all", "none"]]
    try:
        if unknown:
            raise RunError(f"unknown groups {unknown}")
        if not options.report_only:
            run_groups(groups, options.samples, base, pdk, options.workers)
        print(spread.report(base, [group for group in groups if group != "all"]), flush=True)
    except (RunError, spread.SpreadError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
