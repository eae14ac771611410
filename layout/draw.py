# Shapes, vias and labels

import gdstk

from layers import layer

GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# cut size, lower and upper enclosure, least pad side and cut pitch
CUT_RULES = {"Via1": (0.19, 0.05, 0.05, 0.40, 0.50), "Via2": (0.19, 0.05, 0.05, 0.40, 0.50),
             "Via3": (0.19, 0.05, 0.05, 0.40, 0.50), "Via4": (0.19, 0.05, 0.05, 0.40, 0.50),
             "TopVia1": (0.42, 0.10, 0.42, 1.64, 0.90), "TopVia2": (0.90, 0.50, 0.50, 2.00, 2.00)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, name, x0, y0, x1, y1):
        number, datatype = layer(name if "." in name else name + ".drawing")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, name, x, y, side):
        self.rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, text, x, y, half=0.15):
        """A port: pin shape and text on the metal's pin layer, over drawn metal of the same net."""
        number, datatype = layer(metal + ".pin")
        self.rect(metal + ".pin", x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def cuts(self, metal, x0, y0, x1, y1):
        """As many cuts as fit between metal and the one above, inside the box, with their enclosures."""
        cut = CUTS[metal]
        size, low, high, _pad, pitch = CUT_RULES[cut]
        margin = max(low, high)
        nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                self.square(cut, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch, size)

    def stack(self, x, y, low, high, pads=None):
        """Cuts and pads from metal low up to metal high at one point; pads maps a metal to its pad side."""
        pads = pads or {}
        span = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in span:
            side = pads.get(metal, 0.0)
            if metal != span[0]:
                side = max(side, CUT_RULES[CUTS[METALS[METALS.index(metal) - 1]]][3])
            if metal != span[-1]:
                side = max(side, CUT_RULES[CUTS[metal]][3])
            if side:
                self.square(metal, x, y, side)
            if metal != span[-1]:
                self.square(CUTS[metal], x, y, CUT_RULES[CUTS[metal]][0])

    def write(self, path):
        for cell in self.cell.dependencies(True):
            if cell not in self.library.cells:
                self.library.add(cell)
        self.library.write_gds(str(path))
