#!/usr/bin/env python3
# X-group coupling bound

import argparse
import re
import sys
from pathlib import Path

GROUP = ("x", "top")
QUIET = ("RES", "OUT", "far", "VSH", "VXH", "VXL")
BOUND_FF = 0.3


class CannotRun(Exception):
    pass


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise CannotRun(f"unreadable capacitance {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read(path):
    """(nets seen, {(net, net): total coupling in fF}) of an extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CannotRun(f"{path} holds no subcircuit")
    nets, coupling = set(), {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "xXmM":
            nets.update(word for word in words[1:] if "=" not in word)
        elif words[0][0] in "cC" and len(words) >= 4:
            pair = tuple(sorted(words[1:3]))
            coupling[pair] = coupling.get(pair, 0.0) + value(words[3]) * 1e15
    return nets, coupling


def judge(nets, coupling, bound=BOUND_FF):
    """[(group net, other net, fF, over)] for every pair that the bound covers."""
    quiet = list(QUIET) + sorted(net for net in nets if net.startswith("P_"))
    missing = [net for net in list(GROUP) + list(QUIET) if net not in nets]
    if missing:
        raise CannotRun(f"the netlist has no net {', '.join(missing)}")
    if not any(net.startswith("P_") for net in nets):
        raise CannotRun("the netlist has no switch line P_*")
    rows = []
    for net in GROUP:
        for other in quiet:
            femto = coupling.get(tuple(sorted((net, other))), 0.0)
            rows.append((net, other, femto, femto > bound))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Coupling from x and top to RES, OUT, far, VSH, VXH, VXL and every P_* line")
    parser.add_argument("netlist")
    parser.add_argument("--bound", type=float, default=BOUND_FF, help="fF")
    args = parser.parse_args()
    print(f"coupling: reading {args.netlist}", flush=True)
    try:
        rows = judge(*read(args.netlist), args.bound)
    except CannotRun as problem:
        print(f"coupling: CANNOT RUN: {problem}")
        return 2
    for net, other, femto, over in rows:
        print(f"coupling: {net:4s} {other:10s} {femto:7.3f} fF{'  over' if over else ''}")
    over = [row for row in rows if row[3]]
    print(f"coupling: {'FAIL' if over else 'PASS'}, {len(over)} of {len(rows)} pairs over {args.bound:g} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
