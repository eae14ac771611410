# Kit PCells through KLayout

import json
import os
import re
import subprocess
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent


def variant_name(pcell, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{pcell}_" + re.sub(r"[^A-Za-z0-9]+", "_", text).strip("_")


def generate(pcell, params, folder):
    """GDS of one PCell variant, made by KLayout once and kept in folder; returns (name, path)."""
    name = variant_name(pcell, params)
    path = Path(folder, name + ".gds")
    if path.exists():
        return name, path
    path.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    partial = path.with_suffix(".part")
    command = ["klayout", "-zz", "-rd", f"pcell={pcell}", "-rd", f"params={json.dumps(params)}",
               "-rd", f"name={name}", "-rd", f"out={partial}", "-r", str(HERE / "pcell_klayout.py")]
    print(f"pcell: {name}", flush=True)
    done = subprocess.run(command, env=env, capture_output=True, text=True)
    if done.returncode or not partial.exists():
        raise RuntimeError(f"KLayout failed on {name}:\n{done.stdout}{done.stderr}")
    partial.rename(path)
    return name, path


def load(pcell, params, folder, loaded={}):
    """The variant as a gdstk cell, read once."""
    name, path = generate(pcell, params, folder)
    if name in loaded:
        return loaded[name]
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise RuntimeError(f"{path} holds no cell {name}")
    for label in list(cells[name].labels):
        cells[name].remove(label)
    loaded[name] = cells[name]
    return cells[name]
