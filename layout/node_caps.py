#!/usr/bin/env python3
# Ring node wiring capacitance

import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPREAD = 0.02


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.lower())
    if match is None:
        raise NetlistError(f"unparsed value {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def lines(path):
    """Netlist lines with continuations joined and comments dropped."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: missing or unreadable ({error.strerror})") from None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def node_caps(path, nodes=None):
    """Sum of every capacitor on each ring node, in F; coupling between two nodes counts on both."""
    totals = {}
    ports = None
    for number, line in enumerate(lines(path), start=1):
        fields = line.split()
        if fields[0].lower() == ".subckt" and ports is None:
            ports = fields[2:]
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}: capacitor line {number} has {len(fields)} fields: {line}")
        first, second = fields[1], fields[2]
        farads = value(fields[3])
        if first == second:
            continue
        for node in (first, second):
            totals[node] = totals.get(node, 0.0) + farads
    if nodes is None:
        if ports is None:
            raise NetlistError(f"{path}: no .subckt line to take the ring nodes from")
        nodes = [port for port in ports if re.fullmatch(r"[pn]\d+", port)]
    if not nodes:
        raise NetlistError(f"{path}: no ring nodes among the ports")
    missing = [node for node in nodes if node not in totals]
    if missing:
        raise NetlistError(f"{path}: no capacitance on {', '.join(missing)}")
    return {node: totals[node] for node in nodes}


def spread(caps):
    least = min(caps.values())
    return (max(caps.values()) - least) / least


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of each ring node in an extracted netlist")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        caps = node_caps(args.netlist)
    except NetlistError as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 2
    for node, farads in caps.items():
        print(f"{node}: {farads * 1e15:.2f} fF")
    print(f"spread: {100 * spread(caps):.2f}% (at most {100 * SPREAD:g}%)")
    if spread(caps) > SPREAD:
        print("node_caps: the ring nodes differ by more than the spread allowed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
