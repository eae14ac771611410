#!/usr/bin/env python3
# Lone capacitor unit for the own-plate fringe

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from amp import ROOT, Amp
from draw import Canvas

CELL = "cmim_unit"


def main():
    parser = argparse.ArgumentParser(description="Draw one capacitor unit of the amplifier alone, with its configuration")
    parser.add_argument("--schematic", default=str(ROOT / "cells/amp.sp"))
    parser.add_argument("--build", default=str(ROOT / "build/layout"), help="folder whose pcells hold the kit's PCells")
    parser.add_argument("--out", default="build/coupling")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # place the amplifier's own unit and label its two plates
    amp = Amp(args.schematic, args.build)
    cell, side = amp.caps()
    canvas = Canvas(CELL)
    canvas.cell.add(gdstk.Reference(cell, (0.0, 0.0)))
    canvas.label("TopMetal1", "plate", side / 2, side / 2)
    canvas.label("Metal5", "bottom", -0.3, side / 2)
    canvas.write(out / f"{CELL}.gds")

    # write the schematic and a configuration that extraction reads
    size = f"{side:g}u"
    (out / f"{CELL}.sp").write_text(f"* {CELL}\n.subckt {CELL} plate bottom\n"
                                    f"xc plate bottom cap_cmim w={size} l={size}\n.ends {CELL}\n")
    (out / f"{CELL}.toml").write_text(f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["{CELL}"]\n'
                                      f'layout = "{out}/{{cell}}.gds"\nschematic = "{out}/{{cell}}.sp"\n')
    print(f"lone unit: {out / CELL}.gds, {side:g} um")


if __name__ == "__main__":
    main()
