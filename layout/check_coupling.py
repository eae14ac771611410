#!/usr/bin/env python3
# X-group coupling bound

import argparse
import re
import sys
from pathlib import Path

GROUP = ("x", "top")
QUIET = ("RES", "OUT", "far", "VSH", "VXH", "VXL")
BOUND_FF = 0.3
UNIT_MODEL = "cap_cmim"


class CannotRun(Exception):
    pass


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise CannotRun(f"unreadable value {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read(path):
    """(nets seen, {(net, net): total coupling in fF}, {(net, net): [unit sizes]}) of an extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CannotRun(f"{path} holds no subcircuit")
    nets, coupling, units = set(), {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "xXmM":
            positional = [word for word in words[1:] if "=" not in word]
            nets.update(positional[:-1])
            if positional and positional[-1] == UNIT_MODEL:
                params = dict(word.lower().split("=", 1) for word in words if "=" in word)
                size = tuple(round(value(params.get(key, "0")) * 1e6, 3) for key in ("w", "l"))
                units.setdefault(tuple(sorted(positional[:2])), []).append(size)
        elif words[0][0] in "cC" and len(words) >= 4:
            pair = tuple(sorted(words[1:3]))
            coupling[pair] = coupling.get(pair, 0.0) + value(words[3]) * 1e15
    return nets, coupling, units


def fringe(path):
    """(unit size, fF between its own two plates) of a lone extracted unit."""
    _nets, coupling, units = read(path)
    if len(units) != 1 or len(next(iter(units.values()))) != 1:
        raise CannotRun(f"{path} holds no lone {UNIT_MODEL} unit")
    (plates, [size]), = units.items()
    if plates not in coupling or coupling[plates] <= 0.0:
        raise CannotRun(f"{path} gives no coupling between the plates {plates[0]} and {plates[1]}")
    return size, coupling[plates]


def judge(nets, coupling, units, unit, bound=BOUND_FF):
    """[(group net, other net, fF, own units, fF left, over)] for every pair that the bound covers."""
    size, own = unit
    quiet = list(QUIET) + sorted(net for net in nets if net.startswith("P_"))
    missing = [net for net in list(GROUP) + list(QUIET) if net not in nets]
    if missing:
        raise CannotRun(f"the netlist has no net {', '.join(missing)}")
    if not any(net.startswith("P_") for net in nets):
        raise CannotRun("the netlist has no switch line P_*")
    rows = []
    for net in GROUP:
        for other in quiet:
            pair = tuple(sorted((net, other)))
            sizes = units.get(pair, [])
            if any(other_size != size for other_size in sizes):
                raise CannotRun(f"{net}-{other} holds units of {sizes}, the lone unit is {size}")
            femto = coupling.get(pair, 0.0)
            left = femto - len(sizes) * own
            rows.append((net, other, femto, len(sizes), left, left > bound))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Coupling from x and top to RES, OUT, far, VSH, VXH, VXL and every P_* line, "
                                                 "less the own-plate fringe of the units between the pair")
    parser.add_argument("netlist")
    parser.add_argument("--unit", required=True, help="extracted netlist of a lone capacitor unit")
    parser.add_argument("--bound", type=float, default=BOUND_FF, help="fF")
    args = parser.parse_args()
    print(f"coupling: reading {args.netlist} and the lone unit {args.unit}", flush=True)
    try:
        unit = fringe(args.unit)
        rows = judge(*read(args.netlist), unit, args.bound)
    except CannotRun as problem:
        print(f"coupling: CANNOT RUN: {problem}")
        return 2
    (width, length), own = unit
    print(f"coupling: lone {width:g} x {length:g} um unit, {own:.3f} fF between its own plates")
    for net, other, femto, count, left, over in rows:
        print(f"coupling: {net:4s} {other:10s} {femto:7.3f} fF - {count} x {own:.3f} fF own fringe = {left:7.3f} fF"
              f"{'  over' if over else ''}")
    over = [row for row in rows if row[-1]]
    print(f"coupling: {'FAIL' if over else 'PASS'}, {len(over)} of {len(rows)} pairs over {args.bound:g} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
