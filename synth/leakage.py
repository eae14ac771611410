#!/usr/bin/env python3
# Logic leakage estimate
"""Simulate the leakage of each cell that the adc_ctrl netlist uses and write doc/leakage.rst.

Usage: python3 synth/leakage.py [--netlist build/synth/adc_ctrl.json] [--out build/leakage] [--doc doc/leakage.rst]
Every cell type is simulated at ff, 105 C and 1.32 V on the kit's cell SPICE, in each input state (a flip-flop
with Q low and with Q high), and its mean over the states is multiplied by its count in each domain.
"""
import argparse
import itertools
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "synth"), str(ROOT / "doc")]
from make_results import list_table  # noqa: E402
from spice_netlist import SEQUENCER, TOP, NetlistError, read_subckts  # noqa: E402

CORNER = {"process": "ff", "temp": 105, "dvdd": 1.32}
ALWAYS_ON_BUDGET_UA = 0.60
CLOCK_BUDGET_UA = 0.25
SWITCH_BUDGET_UA = 0.05
ANALOG_SHARE_UA = 0.06
ROW_LIMIT_UA = 1.0
WINDOW_NS = (40, 60)
STOP_NS = 60
CLOCK_PULSE = "pwl(0 0 10n 0 10.1n {v} 20n {v} 20.1n 0)"
CLOCK_RISE = "pwl(0 0 10n 0 10.1n {v})"
RESET_PULSE = "pwl(0 0 5n 0 5.1n {v})"


class LeakageError(Exception):
    pass


def cell_counts(design):
    """Cell types and their count in the sequencer and in the always-on slice."""
    modules = design["modules"]
    counts = {}
    for domain in (SEQUENCER, TOP):
        if domain not in modules:
            raise LeakageError(f"the netlist has no module {domain}")
        for cell in modules[domain]["cells"].values():
            if cell["type"] in (SEQUENCER, TOP):
                continue
            counts.setdefault(cell["type"], {SEQUENCER: 0, TOP: 0})[domain] += 1
    if not counts:
        raise LeakageError("the netlist holds no cells")
    return counts


def pins_of(design, kind):
    ports = design["modules"].get(kind, {}).get("ports")
    if not ports:
        raise LeakageError(f"no port list for {kind} in the netlist")
    inputs = [name for name, port in ports.items() if port["direction"] == "input"]
    outputs = [name for name, port in ports.items() if port["direction"] == "output"]
    return inputs, outputs


def states(kind, inputs, outputs):
    """Each state of a cell: its name, the drive of each input and the level that one output must reach."""
    pins = set(inputs)
    if pins == {"CLK", "D", "RESET_B"} and "Q" in outputs:
        return [("Q low", {"CLK": "clock_pulse", "D": "low", "RESET_B": "reset_pulse"}, ("Q", 0)),
                ("Q high", {"CLK": "clock_pulse", "D": "high", "RESET_B": "reset_pulse"}, ("Q", 1))]
    if pins == {"CLK", "GATE"} and outputs == ["GCLK"]:
        return [(f"GATE {gate}, CLK {clock}", {"GATE": "high" if gate else "low", "CLK": "clock_rise" if clock else "low"},
                 ("GCLK", gate & clock)) for gate, clock in itertools.product((0, 1), repeat=2)]
    if not inputs and len(outputs) == 1:
        level = {"sg13g2_tiehi": 1, "sg13g2_tielo": 0}.get(kind)
        return [("tied", {}, (outputs[0], level) if level is not None else None)]
    if any(name in pins for name in ("CLK", "GATE", "GATE_N", "RESET_B", "SET_B", "SCE")):
        raise LeakageError(f"no stimulus for the storage cell {kind}")
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        name = " ".join(f"{pin}={level}" for pin, level in zip(inputs, levels))
        found.append((name, {pin: "high" if level else "low" for pin, level in zip(inputs, levels)}, None))
    return found


def deck(design, kit, counts):
    """The ngspice deck with one instance of each cell in each state, each on its own supply source."""
    volts = CORNER["dvdd"]
    lines = [
        "* cell leakage at ff, 105 C",
        f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{CORNER['process']}",
        f".include {kit}",
        f".temp {CORNER['temp']}",
        f"vhigh high 0 {volts}",
        "vlow low 0 0",
        f"vclock_pulse clock_pulse 0 {CLOCK_PULSE.format(v=volts)}",
        f"vclock_rise clock_rise 0 {CLOCK_RISE.format(v=volts)}",
        f"vreset_pulse reset_pulse 0 {RESET_PULSE.format(v=volts)}",
    ]
    subckts = read_subckts(pathlib.Path(kit).read_text())
    instances = []
    for kind in sorted(counts):
        if kind not in subckts:
            raise LeakageError(f"{kind} is not in the kit's cell SPICE")
        inputs, outputs = pins_of(design, kind)
        for name, drive, check in states(kind, inputs, outputs):
            k = len(instances)
            pins = []
            for port in subckts[kind][0]:
                if port == "VDD":
                    pins.append(f"supply{k}")
                elif port == "VSS":
                    pins.append("0")
                elif port in drive:
                    pins.append(drive[port])
                elif port in outputs:
                    pins.append(f"out{k}_{port}")
                else:
                    raise LeakageError(f"{kind}: pin {port} has no drive")
            lines.append(f"vsupply{k} supply{k} 0 {volts}")
            lines.append(f"x{k} {' '.join(pins)} {kind}")
            instances.append((kind, name, check))
    lines += [f".tran 0.1n {STOP_NS}n", ".control", "set num_threads=1", "run"]
    for k, (kind, name, check) in enumerate(instances):
        lines.append(f"meas tran leak{k} avg i(vsupply{k}) from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n")
        if check:
            lines.append(f"meas tran level{k} find v(out{k}_{check[0]}) at={WINDOW_NS[1]}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", instances


def read_measures(text, instances):
    """Each instance's leakage in nA, after checking that each stored state was reached."""
    values = {match[0]: float(match[1]) for match in re.findall(r"(?m)^(leak\d+|level\d+)\s*=\s*([-+0-9.eE]+)", text)}
    volts = CORNER["dvdd"]
    leakage = []
    for k, (kind, name, check) in enumerate(instances):
        if f"leak{k}" not in values:
            raise LeakageError(f"no leakage measured for {kind} ({name})")
        current = -values[f"leak{k}"] * 1e9
        if current <= 0:
            raise LeakageError(f"{kind} ({name}) draws {current:.3g} nA, not a leakage")
        if check:
            level = values.get(f"level{k}")
            if level is None or abs(level - check[1] * volts) > 0.1 * volts:
                raise LeakageError(f"{kind} ({name}): {check[0]} at {level} V, not at level {check[1]}")
        leakage.append((kind, name, current))
    return leakage


def summary(leakage, counts):
    """Per cell type the mean and worst state, and per domain the estimate and the bound in uA."""
    per_cell = {}
    for kind, name, current in leakage:
        per_cell.setdefault(kind, []).append((name, current))
    rows = []
    totals = {SEQUENCER: [0.0, 0.0], TOP: [0.0, 0.0]}
    for kind in sorted(counts):
        values = [current for _, current in per_cell[kind]]
        mean, worst = sum(values) / len(values), max(values)
        rows.append((kind, len(values), mean, worst, counts[kind][SEQUENCER], counts[kind][TOP]))
        for domain in totals:
            totals[domain][0] += counts[kind][domain] * mean * 1e-3
            totals[domain][1] += counts[kind][domain] * worst * 1e-3
    return rows, totals, per_cell


def document(rows, totals, per_cell, commit):
    flop = next((kind for kind in per_cell if "df" in kind), None)
    flop_text = ""
    if flop:
        states_text = " and ".join(f"{current:.1f} nA with {name}" for name, current in per_cell[flop])
        flop_text = f" The flip-flop {flop} leaks {states_text}."
    sequencer, always_on = totals[SEQUENCER], totals[TOP]
    text = [
        ".. Generated by synth/leakage.py (make leakage). Do not edit.",
        "",
        "Logic leakage",
        "=============",
        "",
        f"Every cell type of the synthesised adc_ctrl was simulated on the kit's cell SPICE at ff, {CORNER['temp']} C and "
        f"{CORNER['dvdd']} V in each of its input states, on commit {commit}.{flop_text} "
        "The estimate multiplies the mean over the states by the cell count, and the bound takes each cell in its worst state.",
        "",
    ]
    header = ("Cell", "States", "Mean (nA)", "Worst (nA)", "In the sequencer", "In the always-on slice")
    text += list_table(header, [(kind, n, f"{mean:.2f}", f"{worst:.2f}", seq, top) for kind, n, mean, worst, seq, top in rows])
    text += [
        "",
        "The sequencer sits behind the supply switch, which is open in power-down, so its leakage is drawn only while "
        "DVDD_CORE is powered. The always-on slice leaks from DVDD at all times.",
        "",
    ]
    domain_rows = [
        ("adc_sequencer (DVDD_CORE)", sum(r[4] for r in rows), f"{sequencer[0]:.3f}", f"{sequencer[1]:.3f}", ""),
        ("adc_ctrl always-on slice (DVDD)", sum(r[5] for r in rows), f"{always_on[0]:.3f}", f"{always_on[1]:.3f}", f"{ALWAYS_ON_BUDGET_UA:.2f}"),
    ]
    text += list_table(("Domain", "Cells", "Estimate (uA)", "Bound (uA)", "Budget (uA)"), domain_rows)
    text += [
        "",
        f"The power-down row allows {ROW_LIMIT_UA} uA at ff, of which the analog part takes about {ANALOG_SHARE_UA} uA. "
        f"Of the rest, the always-on slice is given {ALWAYS_ON_BUDGET_UA:.2f} uA, judged on its bound, the clock gate's own "
        f"switching while CLK runs with PD high {CLOCK_BUDGET_UA:.2f} uA, and the open supply switch with the sequencer behind it "
        f"{SWITCH_BUDGET_UA:.2f} uA. The pd bench measures the sum on transistors.",
    ]
    return "\n".join(text) + "\n"


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        raise LeakageError("no git commit to name")
    return commit + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "synth" / "adc_ctrl.json")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "leakage")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc" / "leakage.rst")
    args = parser.parse_args(argv)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    osdi = kit.parents[3] / "libs.tech/ngspice/osdi/psp103.osdi"

    try:
        # Write the deck
        design = json.loads(args.netlist.read_text())
        counts = cell_counts(design)
        if not kit.exists() or not osdi.exists():
            raise LeakageError(f"the kit's cell SPICE or PSP model is missing under {kit.parents[4]}")
        text, instances = deck(design, kit, counts)
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "leakage.sp").write_text(text)
        (args.out / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi}\nosdi {osdi.with_name('psp103_nqs.osdi')}\n")
        print(f"leakage: {len(counts)} cell types in {len(instances)} states, simulating at ff, {CORNER['temp']} C, {CORNER['dvdd']} V", flush=True)

        # Simulate and read each state
        result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=args.out, capture_output=True, text=True)
        (args.out / "leakage.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise LeakageError(f"ngspice exited with {result.returncode}; see {args.out / 'leakage.log'}")
        leakage = read_measures(result.stdout, instances)
        rows, totals, per_cell = summary(leakage, counts)
    except (OSError, ValueError, KeyError, LeakageError, NetlistError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    # Report and write the table
    for kind, n, mean, worst, seq, top in rows:
        print(f"leakage: {kind}: mean {mean:.2f} nA, worst {worst:.2f} nA over {n} states; {seq} in the sequencer, {top} always on")
    for domain, (estimate, bound) in totals.items():
        print(f"leakage: {domain}: estimate {estimate:.3f} uA, bound {bound:.3f} uA")
    args.doc.write_text(document(rows, totals, per_cell, git_commit()))
    print(f"leakage: table in {args.doc}")
    if totals[TOP][1] > ALWAYS_ON_BUDGET_UA:
        print(f"leakage: the always-on slice may leak {totals[TOP][1]:.3f} uA, over its budget of {ALWAYS_ON_BUDGET_UA} uA", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
