#!/usr/bin/env python3
# Results table from a sign-off run
"""Print the README's results table from the spec tables and run folders of one sign-off run.

Usage: python3 doc/make_results.py [RUN_FOLDER] [NAME] (default build/signoff/adc and adc), where NAME picks
signoff/NAME.limits.toml and signoff/NAME.toml for the rows.
"""
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def limits_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def list_table(header, rows):
    """A reStructuredText list-table of a header and rows."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text


def read_rows(name):
    """Every [[spec]] row of the configuration and its included limits, in file order."""
    import tomllib

    rows = []
    for path in (f"signoff/{name}.limits.toml", f"signoff/{name}.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows


def extracted_cells(run, bench):
    """Cells that a bench simulated from a layout extraction, from the netlists of the run."""
    extracted = {path.name[: -len(".spice")] for path in (run / "netlists").glob("*.spice") if not path.name.endswith(".schematic.spice")}
    used = set()
    for cells in (run / "spec" / bench).glob("*/cells.spice"):
        used |= {line.split()[1] for line in cells.read_text().splitlines() if line.lower().startswith(".subckt ")}
    return sorted(used & extracted)


def run_seconds(folder):
    """Wall time of one run, from its deck to its last log. Each run is one ngspice thread on its own core."""
    deck = folder / "run.sp"
    if not deck.exists():
        return None
    last = max(path.stat().st_mtime for path in folder.iterdir())
    return last - deck.stat().st_mtime


def main():
    run = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/signoff/adc")
    values = run / "spec" / "values.csv"
    if not values.exists():
        sys.exit(f"make_results: {values} is missing")
    found, source = {}, {}
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            source.setdefault(entry["row"], set()).add(entry.get("netlist") or "schematic")
    pending = (ROOT / "signoff" / "pending").read_text() if (ROOT / "signoff" / "pending").exists() else ""

    print("| row | figure | limit | tt | ss | ff | status |")
    print("|---|---|---|---|---|---|---|")
    for row in read_rows(sys.argv[2] if len(sys.argv) > 2 else "adc"):
        name = row["name"]
        per_corner = found.get(name, {})
        cells = []
        for corner in ("tt", "ss", "ff"):
            numbers = per_corner.get(corner)
            if not numbers:
                cells.append("")
            elif len(set(numbers)) == 1:
                cells.append(f"{numbers[0]:.5g}")
            else:
                cells.append(f"{min(numbers):.5g} to {max(numbers):.5g}")
        measured = [value for numbers in per_corner.values() for value in numbers]
        drawn = extracted_cells(run, row["figure"].split(".")[0])
        where = f"extracted {', '.join(drawn)}" if drawn else " and ".join(sorted(source.get(name, {"schematic"})))
        if not measured:
            status = "not built"
        elif all(row.get("min", -1e300) <= value <= row.get("max", 1e300) for value in measured):
            status = f"met on the {where}"
        else:
            status = f"unmet on the {where}"
        if row.get("stretch"):
            status += " (stretch)"
        elif re.search(rf"(?m)^\S*:spec:{re.escape(name)}\b", pending) and status.startswith("met"):
            status += ", pending"
        unit = f" {row['unit']}" if row.get("unit") else ""
        print(f"| {name} | {row['figure']} | {limits_text(row)}{unit} | {' | '.join(cells)} | {status} |")

    print()
    print("| bench | run time at tt (s), one ngspice thread |")
    print("|---|---|")
    for folder in sorted((run / "spec").glob("*/tt")):
        seconds = run_seconds(folder)
        if seconds is not None:
            print(f"| {folder.parent.name} | {seconds:.0f} |")


if __name__ == "__main__":
    main()
