#!/usr/bin/env python3
# CPU minutes of each bench in a sign-off run

import os
import sys


class TimingError(Exception):
    pass


START_FILES = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """From the command file written when the run starts to the last file written in its folder."""
    starts = [os.path.join(folder, name) for name in START_FILES if os.path.isfile(os.path.join(folder, name))]
    if not starts:
        raise TimingError(f"{folder}: no run.log.cmd or command.log.cmd")
    start = min(os.path.getmtime(path) for path in starts)
    files = [os.path.join(folder, name) for name in os.listdir(folder)]
    end = max(os.path.getmtime(path) for path in files if os.path.isfile(path))
    return end - start


def bench_minutes(spec):
    """Minutes and run count of each bench under a run's spec folder."""
    if not os.path.isdir(spec):
        raise TimingError(f"{spec}: missing")
    table = {}
    for bench in sorted(os.listdir(spec)):
        top = os.path.join(spec, bench)
        if not os.path.isdir(top):
            continue
        runs = [path for path, _, files in os.walk(top)
                if "run.sp" in files or any(name in files for name in START_FILES)]
        if not runs:
            raise TimingError(f"{top}: no runs")
        table[bench] = (sum(run_seconds(run) for run in runs) / 60.0, len(runs))
    if not table:
        raise TimingError(f"{spec}: no benches")
    return table


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_minutes.py build/signoff/NAME/spec ...", file=sys.stderr)
        return 2
    try:
        for spec in argv[1:]:
            table = bench_minutes(spec)
            print(f"| Bench ({spec}) | Runs | CPU minutes |")
            print("|---|---|---|")
            for bench, (minutes, runs) in table.items():
                print(f"| {bench} | {runs} | {minutes:.1f} |")
            print(f"| all | {sum(runs for _, runs in table.values())} | {sum(m for m, _ in table.values()):.1f} |")
    except TimingError as error:
        print(f"cpu_minutes.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
