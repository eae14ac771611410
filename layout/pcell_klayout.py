# One kit PCell, run inside KLayout

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("KLayout has no SG13_dev library; is KLAYOUT_PATH set to the kit?")

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(pcell, "SG13_dev", json.loads(params))
if variant is None:
    raise RuntimeError(f"SG13_dev has no PCell {pcell}")

# Flatten into a plain cell with a name of its own
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(-1, True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(top.cell_index())
layout.write(out, options)
