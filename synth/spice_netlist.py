#!/usr/bin/env python3
# adc_ctrl netlist for ngspice
"""Write the synthesised adc_ctrl as SPICE on the kit's cell subcircuits.

Usage: python3 synth/spice_netlist.py NETLIST_JSON KIT_SPICE OUT_SPICE
The sequencer's cells take their supply from DVDD_CORE, every other cell from DVDD.
"""
import argparse
import json
import pathlib
import re
import sys

TOP = "adc_ctrl"
SEQUENCER = "adc_sequencer"
CLAMP = ("sg13g2_and2_1", "A")
SUPPLIES = {TOP: ["DVDD", "DVDD_CORE", "VSS"], SEQUENCER: ["VDD", "VSS"]}
CELL_SUPPLY = {TOP: "DVDD", SEQUENCER: "VDD"}


class NetlistError(Exception):
    pass


def read_subckts(text):
    """Each .subckt of a SPICE library: its ports and its text, by name."""
    found = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            end = next((k for k in range(number, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends"), None)
            if end is None:
                raise NetlistError(f"subcircuit {words[1]} has no .ends")
            found[words[1]] = (words[2:], "\n".join(lines[number:end + 1]))
    return found


def spice_name(name):
    """A node name without the Verilog brackets and dots."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", ""))


def net_names(module):
    """The name of each bit of a module: its port or public net name, else n<bit>."""
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {spice_name(name)} share one net")
            names[bit] = spice_name(name)
    for name, net in sorted(module["netnames"].items()):
        for bit in net["bits"]:
            if not net.get("hide_name") and bit not in names:
                names[bit] = spice_name(name)
    return names


def node(names, bits, where):
    if len(bits) != 1:
        raise NetlistError(f"{where}: a pin of {len(bits)} bits")
    bit = bits[0]
    if isinstance(bit, str):
        raise NetlistError(f"{where}: tied to the constant '{bit}', not to a tie cell")
    return names.get(bit, f"n{bit}")


def sequencer_instance(top):
    found = [name for name, cell in top["cells"].items() if cell["type"] == SEQUENCER]
    if len(found) != 1:
        raise NetlistError(f"{TOP} holds {len(found)} instances of {SEQUENCER}, not one")
    return found[0]


def check_clamps(top):
    """Fail unless every sequencer output feeds only the clamp pin of an AND cell."""
    instance = sequencer_instance(top)
    cell = top["cells"][instance]
    outputs = {bit for pin, bits in cell["connections"].items() if cell["port_directions"][pin] == "output" for bit in bits}
    port_bits = {bit for port in top["ports"].values() for bit in port["bits"]}
    clamped = 0
    for bit in sorted(outputs):
        if bit in port_bits:
            raise NetlistError(f"sequencer output net n{bit} leaves {TOP} without a clamp")
        loads = [(other["type"], pin) for name, other in top["cells"].items() if name != instance
                 for pin, bits in other["connections"].items() if bit in bits]
        if not loads or any(load != CLAMP for load in loads):
            raise NetlistError(f"sequencer output net n{bit} drives {loads}, not the {CLAMP[1]} pin of {CLAMP[0]} alone")
        clamped += 1
    return clamped


def module_lines(name, module, kit):
    """The .subckt of one module, every leaf cell on the module's own supply pin."""
    names = net_names(module)
    ports = [spice_name(port) for port in module["ports"]] + SUPPLIES[name]
    lines = [f".subckt {name} " + " ".join(ports)]
    for number, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        where = f"{name}/{cell_name} ({kind})"
        if kind == SEQUENCER:
            pins = [node(names, bits, where) for bits in cell["connections"].values()]
            lines.append(f"xsequencer {' '.join(pins)} DVDD_CORE VSS {SEQUENCER}")
            continue
        if kind not in kit:
            raise NetlistError(f"{where}: no such subcircuit in the kit's cell SPICE")
        pins = []
        for port in kit[kind][0]:
            if port == "VDD":
                pins.append(CELL_SUPPLY[name])
            elif port == "VSS":
                pins.append("VSS")
            elif port in cell["connections"]:
                pins.append(node(names, cell["connections"][port], where))
            else:
                raise NetlistError(f"{where}: pin {port} of the kit's cell is not connected")
        extra = set(cell["connections"]) - set(kit[kind][0])
        if extra:
            raise NetlistError(f"{where}: pins {sorted(extra)} are not in the kit's cell")
        lines.append(f"x{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {name}")
    return lines


def sequencer_port_order(design):
    """The sequencer's ports as its instance in the top connects them, so both sides agree."""
    top = design["modules"][TOP]
    instance = top["cells"][sequencer_instance(top)]
    declared = list(design["modules"][SEQUENCER]["ports"])
    used = list(instance["connections"])
    if sorted(declared) != sorted(used):
        raise NetlistError(f"the {SEQUENCER} instance connects {sorted(used)}, the module declares {sorted(declared)}")
    return used


def write_netlist(design, kit_text, source):
    modules = {name: module for name, module in design.get("modules", {}).items() if not module.get("attributes", {}).get("blackbox")}
    if sorted(modules) != sorted([TOP, SEQUENCER]):
        raise NetlistError(f"the netlist holds the modules {sorted(modules)}, not {TOP} and {SEQUENCER}")
    kit = read_subckts(kit_text)
    clamps = check_clamps(modules[TOP])

    # Order the sequencer's ports as the top connects them
    sequencer = dict(modules[SEQUENCER])
    sequencer["ports"] = {port: modules[SEQUENCER]["ports"][port] for port in sequencer_port_order(design)}

    used = sorted({cell["type"] for module in modules.values() for cell in module["cells"].values()} - {SEQUENCER})
    missing = [kind for kind in used if kind not in kit]
    if missing:
        raise NetlistError(f"cells missing from the kit's cell SPICE: {missing}")
    lines = [f"* {TOP} on the kit's cells, written by synth/spice_netlist.py from {source}", ""]
    lines += [kit[kind][1] for kind in used]
    lines += [""] + module_lines(SEQUENCER, sequencer, kit)
    lines += [""] + module_lines(TOP, modules[TOP], kit)
    counts = {name: len([c for c in module["cells"].values() if c["type"] != SEQUENCER]) for name, module in modules.items()}
    return "\n".join(lines) + "\n", counts, clamps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("kit_spice", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        design = json.loads(args.netlist.read_text())
        text, counts, clamps = write_netlist(design, args.kit_spice.read_text(), args.netlist.name)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"spice_netlist: {counts[SEQUENCER]} cells on DVDD_CORE, {counts[TOP]} on DVDD, {clamps} clamped outputs; {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
