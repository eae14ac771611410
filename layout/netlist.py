# Schematic reader

import re
from dataclasses import dataclass, field

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    def um(self, key):
        return self.params[key] * 1e6


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    value, suffix = float(match[1]), match[2]
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SCALE.get(suffix[:1], 1.0)


def logical_lines(path):
    lines = []
    for raw in open(path):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, cell):
    """Devices of one subcircuit: (ports, [Device]); x-instances of MOS and MIM only, by model name."""
    ports, devices, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            return ports, devices
        elif inside:
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            name = positional[0]
            if head[0] == "x":
                model = positional[-1]
                devices.append(Device(name, positional[1:-1], model, {k: number(v) for k, v in params.items()}))
            else:
                devices.append(Device(name, positional[1:3], head[0], {"value": number(positional[3])}))
    raise ValueError(f"{path} has no complete subcircuit {cell}")
