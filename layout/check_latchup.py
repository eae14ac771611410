#!/usr/bin/env python3
# LU.b latch-up rule

import argparse
import sys

import gdstk

from gds_read import CannotRun, flat_shapes, on

REACH = 20.0


def violations(shapes, reach=REACH):
    """Parts of N+ active outside an N-well farther than reach from every contacted P+ substrate tie."""
    active = on(shapes, "Activ.drawing")
    psd = on(shapes, "pSD.drawing", required=False)
    nwell = on(shapes, "NWell.drawing", required=False)
    contacts = on(shapes, "Cont.drawing")

    # split active into N+ and P+ outside the wells
    outside = gdstk.boolean(active, nwell, "not") if nwell else active
    n_plus = gdstk.boolean(outside, psd, "not") if psd else outside
    p_plus = gdstk.boolean(outside, psd, "and") if psd else []
    ties = [tie for tie in p_plus if gdstk.boolean([tie], contacts, "and")]
    if not n_plus:
        raise CannotRun("no N+ active outside an N-well to check")
    if not ties:
        return n_plus

    # take what lies beyond the reach of every tie
    covered = gdstk.offset(ties, reach, join="round", tolerance=0.005)
    return gdstk.boolean(n_plus, covered, "not")


def main():
    parser = argparse.ArgumentParser(description="LU.b: N+ active outside N-wells within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    print(f"lu.b: reading {args.gds}", flush=True)
    try:
        found = violations(flat_shapes(args.gds, args.cell))
    except CannotRun as problem:
        print(f"lu.b: CANNOT RUN: {problem}")
        return 2
    for polygon in found[:20]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        print(f"lu.b: N+ active beyond {REACH:g} um of a tie at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    print(f"lu.b: {'FAIL' if found else 'PASS'}, {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
