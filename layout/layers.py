# Kit layer map

import os
import re
from pathlib import Path

LYP = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def read_layer_map(path=LYP):
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties; a missing file raises."""
    text = Path(path).read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name, source = re.search(r"<name>([^<]*)</name>", block), re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            found[name[1]] = (int(source[1]), int(source[2]))
    if "Metal1.drawing" not in found:
        raise ValueError(f"{path} holds no Metal1 layer")
    return found


def layer(name, table={}):
    if not table:
        table.update(read_layer_map())
    if name not in table:
        raise KeyError(f"the kit's layer map has no {name}")
    return table[name]
