#!/usr/bin/env python3
# Refined copies of the decks for the convergence check
"""Refine the transient decks of a copy of the project in place: halve each step ceiling and cut reltol to a tenth.

Usage: python3 doc/refine_decks.py COPY, where COPY is a copy of the project (never the project itself). Then run
`signoff sim signoff/adc.toml BENCH --corner CORNER` in COPY and in the project, and compare each figure: a deck's
setting stands where its figure moves by less than a tenth of its margin (README, "Continuous integration").
Each deck gets one `.options reltol=...` line before its control block, a tenth of the reltol that it runs at, and
every `tran` line has its step ceiling halved (its fourth argument, or its step where it has none).
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The reltol of each deck's refined copy, a tenth of the one it runs at
RELTOL = {
    "conversion": "5e-4", "function": "5e-4", "wakeup": "5e-4", "wakeup_fast": "5e-4", "convert": "5e-4",
    "agreement": "2e-4", "comp_check": "1e-5", "comp_offset": "1e-5", "pd_release": "1e-4",
    "amp_gain": "1e-5", "amp_offset": "1e-5", "amp_loop": "1e-5", "refbuf_loop": "1e-5", "refbuf_offset": "1e-5",
    "sha_loop": "1e-5", "sha_offset": "1e-5", "sha_hold": "1e-5", "pd": "1e-5", "bias_startup": "1e-5",
    "shifters": "1e-5",
}
FOLDER = {"agreement": "model/decks", "sha_hold": "model/decks"}


def half(text):
    """Half of a SPICE time such as 8n."""
    match = re.fullmatch(r"([0-9.]+)([a-z]*)", text)
    if not match:
        raise SystemExit(f"refine_decks: unreadable time {text!r}")
    return f"{float(match.group(1)) / 2:g}{match.group(2)}"


def refine(path, reltol):
    """Halve the step ceilings of one deck and add the tighter reltol; return the number of tran lines."""
    lines, trans, added = [], 0, False
    for line in open(path).read().split("\n"):
        match = re.match(r"^(\s*\.?tran\s+)(\S+)(\s+\S+)(.*)$", line)
        if match:
            rest = match.group(4).split()
            if len(rest) >= 2:
                rest[1] = half(rest[1])
                line = f"{match.group(1)}{match.group(2)}{match.group(3)} " + " ".join(rest)
            else:
                line = f"{match.group(1)}{half(match.group(2))}{match.group(3)}{match.group(4)}"
            trans += 1
        if line.strip().lower() in (".control", ".end") and not added:
            lines.append(f".options reltol={reltol}")
            added = True
        lines.append(line)
    if not added:
        raise SystemExit(f"refine_decks: {path} has no .control or .end line")
    open(path, "w").write("\n".join(lines))
    return trans


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    copy = os.path.abspath(sys.argv[1])
    if copy == ROOT:
        raise SystemExit("refine_decks: COPY is the project itself; refine a copy")
    for name, reltol in RELTOL.items():
        path = os.path.join(copy, FOLDER.get(name, "benches"), name + ".sp")
        print(f"refine_decks: {name}: reltol {reltol}, {refine(path, reltol)} tran lines halved")


if __name__ == "__main__":
    main()
