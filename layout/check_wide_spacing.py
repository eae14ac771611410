#!/usr/bin/env python3
# Wide-line spacing rules

import argparse
import sys

import gdstk

from gds_read import CannotRun, flat_shapes, on

# (rule, layer, line wider than, parallel run above, least space)
RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
EPSILON = 0.001


def manhattan(polygons, name):
    for polygon in polygons:
        points = polygon.points
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
                raise CannotRun(f"{name} holds a slanted edge near ({x0:.3f}, {y0:.3f}); this check reads Manhattan shapes only")


def rectangles(polygons):
    """Cut Manhattan polygons into rectangles along every vertex height."""
    found = []
    for polygon in polygons:
        heights = sorted({round(y, 4) for _, y in polygon.points})
        for piece in [p for band in gdstk.slice(polygon, heights[1:-1], "y") for p in band] if len(heights) > 2 else [polygon]:
            for part in gdstk.boolean(piece, [], "or"):
                xs = sorted({round(x, 4) for x, _ in part.points})
                if len(xs) > 2:
                    for strip in gdstk.slice(part, xs[1:-1], "x"):
                        found += [p.bounding_box() for p in strip]
                else:
                    found.append(part.bounding_box())
    return found


def grown(boxes, dx, dy):
    return [gdstk.rectangle((x0 - dx, y0 - dy), (x1 + dx, y1 + dy)) for (x0, y0), (x1, y1) in boxes]


def overlaps(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


def check(metal, wide, run, space):
    """Places where a part of a line wider than wide lies closer than space to another line over more than run."""
    found = []
    opened = gdstk.offset(gdstk.offset(metal, -wide / 2, join="miter"), wide / 2, join="miter")
    boxes = [polygon.bounding_box() for polygon in metal]
    for index, polygon in enumerate(metal):
        core = gdstk.boolean(opened, [polygon], "and")
        if not core:
            continue
        pieces = rectangles(core)
        reach = ((boxes[index][0][0] - space, boxes[index][0][1] - space), (boxes[index][1][0] + space, boxes[index][1][1] + space))
        others = [metal[j] for j in range(len(metal)) if j != index and overlaps(reach, boxes[j])]
        if not others:
            continue

        # look sideways, then up and down, and measure each facing run along the edge
        for dx, dy, along in [(space - EPSILON, 0.0, 1), (0.0, space - EPSILON, 0)]:
            sweep = gdstk.boolean(grown(pieces, dx, dy), [polygon], "not")
            for facing in gdstk.boolean(sweep, others, "and"):
                (x0, y0), (x1, y1) = facing.bounding_box()
                length = (y1 - y0) if along else (x1 - x0)
                if length > run + EPSILON:
                    found.append(((x0 + x1) / 2, (y0 + y1) / 2, length))
    return found


def violations(shapes, rules=RULES):
    found = []
    for rule, name, wide, run, space in rules:
        metal = on(shapes, name + ".drawing")
        manhattan(metal, name)
        found += [(rule, x, y, length) for x, y, length in check(metal, wide, run, space)]
    return found


def main():
    parser = argparse.ArgumentParser(description="Space beside wide lines on Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--metal", action="append", help="check only this layer (repeatable); each checked layer must be drawn")
    args = parser.parse_args()
    rules = [rule for rule in RULES if not args.metal or rule[1] in args.metal]
    if not rules:
        print(f"wide spacing: CANNOT RUN: no rule for {', '.join(args.metal)}")
        return 2
    print(f"wide spacing: reading {args.gds}", flush=True)
    try:
        shapes = flat_shapes(args.gds, args.cell)
        found = []
        for rule in rules:
            hits = violations(shapes, [rule])
            print(f"wide spacing: {rule[0]} on {rule[1]}: {len(hits)} violations", flush=True)
            found += hits
    except CannotRun as problem:
        print(f"wide spacing: CANNOT RUN: {problem}")
        return 2
    for rule, x, y, length in found[:20]:
        print(f"wide spacing: {rule} at ({x:.3f}, {y:.3f}), run {length:.3f} um")
    print(f"wide spacing: {'FAIL' if found else 'PASS'}, {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
