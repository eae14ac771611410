#!/usr/bin/env python3
# Results table from a sign-off run
"""Print the results tables from the spec tables and run folders of one sign-off run.

Usage: python3 doc/make_results.py [RUN_FOLDER] [NAME] [--rst] [--base BASE_FOLDER] (default build/signoff/adc and adc),
where NAME picks signoff/NAME.limits.toml and signoff/NAME.toml for the rows, --rst prints csv-tables for the datasheet,
and --base adds the run times of an earlier run of the same configuration to the cost table.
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


# Benches that simulate no transistors, and the models behind the model benches
OWN_SOURCE = {
    "logic_bench": "RTL and model in Verilator",
    "logic_reset": "RTL in Icarus",
    "flow": "stock OpenROAD flow",
}
MODEL_SOURCE = {
    "model_enob": "model, with block parameters from",
    "model_agreement": "model against the transistors, with",
}


def run_seconds(folder):
    """Wall time of one run, from its deck or command to its last file.

    A deck is one ngspice thread, and a model bench runs its block decks one after another, so on a machine with a
    core for each run the wall time stands for the CPU time.
    """
    starts = [folder / "run.sp", folder / "command.log.cmd"]
    start = next((path for path in starts if path.exists()), None)
    if start is None:
        return None
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return last - start.stat().st_mtime


# What each bench is for, in the cost table
PURPOSE = {
    "conversion": "three DC inputs and the active power, whole macro",
    "function": "eight back-to-back conversions of a sine, whole macro",
    "wakeup": "a conversion 2 us after the release, whole macro",
    "wakeup_fast": "a conversion 1 us after the release, whole macro",
    "pd": "power-down current with CLK stopped and running, logic on cells",
    "pd_release": "READY, idle lines and switch dip after the release, logic on cells",
    "amp_gain": "G2A gain and held-residue step",
    "amp_offset": "G2A offset",
    "amp_loop": "G2A loop phase margin",
    "sha_loop": "S/H loop phase margin, hold error and gain",
    "sha_offset": "S/H offset",
    "refbuf_loop": "buffer phase margin and far-plate settling",
    "refbuf_offset": "buffer offsets and ladder taps",
    "bias_startup": "bias start-up",
    "comp_check": "comparator decision, threshold and kickback",
    "comp_offset": "comparator threshold",
    "shifters": "level-shifter delays",
    "model_enob": "model ENOB with block decks at the corner",
    "model_agreement": "model against one transistor conversion",
    "logic_bench": "control logic around the model, Verilator",
    "logic_reset": "unknown outputs after reset, Icarus",
    "flow": "control logic through the OpenROAD flow",
}


def run_costs(run):
    """Runs, summed seconds and the longest run of each bench and planted fault of a sign-off run."""
    costs = {}
    for group, prefix in (("spec", ""), ("faults", "fault ")):
        for bench in sorted((run / group).glob("*")):
            if not bench.is_dir():
                continue
            folders = [folder for folder in bench.rglob("*") if folder.is_dir()
                       and ((folder / "run.sp").exists() or (folder / "command.log.cmd").exists())
                       and not ((folder.parent / "command.log.cmd").exists())]
            seconds = [(run_seconds(folder), folder.relative_to(bench)) for folder in folders]
            seconds = [(value, where) for value, where in seconds if value is not None]
            if seconds:
                costs[prefix + bench.name] = (len(seconds), sum(value for value, _ in seconds), max(seconds))
    return costs


def cost_rows(run, base=None):
    """One line for each bench: purpose, runs, seconds of all runs, the longest run, and the earlier run's."""
    costs = run_costs(run)
    earlier = run_costs(base) if base else {}
    lines = []
    for name in sorted(set(costs) | set(earlier), key=lambda key: -costs.get(key, earlier.get(key))[1]):
        purpose = PURPOSE.get(name.split()[-1], "") if not name.startswith("fault ") else "planted fault, its row"
        cells = [name, purpose]
        for found in (costs.get(name),) + ((earlier.get(name),) if base else ()):
            if found:
                count, total, (longest, where) = found
                cells += [str(count), f"{total:.0f}", f"{longest:.0f} ({where})"]
            else:
                cells += ["", "", ""]
        lines.append(cells)
    return lines


def table(header, rows, style):
    """Print one table, as Markdown for the README or as an RST csv-table for the datasheet."""
    if style == "rst":
        print(".. csv-table::")
        print("   :header: " + ", ".join(f'"{cell}"' for cell in header))
        print()
        for row in rows:
            print("   " + ", ".join(f'"{cell}"' for cell in row))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for row in rows:
            print("| " + " | ".join(row) + " |")
    print()


def spec_rows(run, name):
    """One line for each row of the specification: figure, limit, the values at each corner and the status."""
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

    lines = []
    for row in read_rows(name):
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
        bench = row["figure"].split(".")[0]
        drawn = extracted_cells(run, bench)
        where = f"extracted {', '.join(drawn)}" if drawn else " and ".join(sorted(source.get(name, {"schematic"})))
        if bench in OWN_SOURCE:
            where = OWN_SOURCE[bench]
        elif bench in MODEL_SOURCE:
            where = f"{MODEL_SOURCE[bench]} the {where}"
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
        lines.append([name, row["figure"], f"{limits_text(row)}{unit}", *cells, status])
    return lines


def parameter_rows(run):
    """The model's parameters at each corner, as the model_enob runs measured them."""
    parameters = {}
    for corner in ("tt", "ss", "ff"):
        path = run / "spec" / "model_enob" / corner / "model_parameters.txt"
        if path.exists():
            for line in path.read_text().splitlines():
                name, value = line.split()
                parameters.setdefault(name, {})[corner] = float(value)
    return [[name] + [f"{values[c]:.6g}" if c in values else "" for c in ("tt", "ss", "ff")]
            for name, values in parameters.items()]


def main():
    arguments = [argument for index, argument in enumerate(sys.argv[1:], 1)
                 if argument not in ("--rst", "--base") and sys.argv[index - 1] != "--base"]
    style = "rst" if "--rst" in sys.argv else "markdown"
    run = ROOT / (arguments[0] if arguments else "build/signoff/adc")
    name = arguments[1] if len(arguments) > 1 else "adc"
    table(["row", "figure", "limit", "tt", "ss", "ff", "status"], spec_rows(run, name), style)
    parameters = parameter_rows(run)
    if parameters:
        table(["model parameter", "tt", "ss", "ff"], parameters, style)
    base = None
    if "--base" in sys.argv:
        base = ROOT / sys.argv[sys.argv.index("--base") + 1]
    header = ["bench", "purpose", "runs", "seconds", "longest run (s)"]
    if base:
        header += ["runs, earlier", "seconds, earlier", "longest run, earlier (s)"]
    table(header, cost_rows(run, base), style)

if __name__ == "__main__":
    main()
