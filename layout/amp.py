#!/usr/bin/env python3
# G2A amplifier layout

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist
import pcells
from draw import Canvas, snap
from rows import Mos, Row, Segment, Spines, draw_tracks, TRACK_WIDTH

ROOT = Path(__file__).resolve().parent.parent
MAX_FINGER = 5.0
FINGER_PER_LENGTH = 4.0
PAIR_UNITS = 10
CAP_PITCH = 22.0
GUARD = 1.4
X0 = 8.0

# nets that the X group must keep clear of
QUIET = {"RES", "OUT", "far", "VSH", "VXH", "VXL", "P_RST", "P_RST_B", "P_TOP", "P_TOP_B", "P_REFHI", "P_REFHI_B",
         "P_REFLO", "P_REFLO_B", "P_AMP", "P_AMP_B"}
BOTTOM_PINS = {"VSH", "VXH", "VXL", "P_REFHI", "P_REFHI_B", "P_REFLO", "P_REFLO_B", "P_AMP", "P_AMP_B"}


def fingers(width, limit=MAX_FINGER):
    """Fewest fingers no wider than limit whose width is a whole number of 10 nm."""
    for count in range(1, 200):
        nm = width * 1000 / count
        if nm <= limit * 1000 and abs(nm - round(nm / 10) * 10) < 1e-6:
            return count
    raise ValueError(f"no finger count for w={width}u")


def um(value):
    return f"{round(value, 4):g}u"


class Amp:
    def __init__(self, schematic, build):
        self.ports, devices = netlist.read_subckt(schematic, "amp")
        self.devices = {device.name: device for device in devices}

        # load-compensation units on RES continue the capacitor row east of the array
        self.loads = sorted(name for name in self.devices if name.startswith("xcc"))
        self.cache = Path(build, "pcells")
        self.canvas = Canvas("amp")

    # devices

    def mos(self, name, swap=False, nets=None, width=None, count=None):
        device = self.devices[name]
        kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device.model]
        width = width if width is not None else device.um("w")

        # let long gates take wider fingers, so that the source and sink rows stay inside the array's width
        count = count or fingers(width, max(MAX_FINGER, FINGER_PER_LENGTH * device.um("l")))
        params = {"w": um(width), "l": um(device.um("l")), "ng": str(count)}
        cell = pcells.load(kind, params, self.cache)
        drain, gate, source, _bulk = nets or device.nets
        return Mos(name, cell, drain, gate, source, swap)

    def split(self, name, units, **options):
        """A device drawn as units parallel pieces of one finger each."""
        device = self.devices[name]
        return [self.mos(name, width=device.um("w") / units, count=1, **options) for _ in range(units)]

    def dummy(self, model_of, units=1):
        device = self.devices[model_of]
        return [self.mos(model_of, nets=("VSS", "VSS", "VSS", "VSS"), width=device.um("w") / PAIR_UNITS, count=1)
                for _ in range(units)]

    def caps(self, name="xcfb"):
        device = self.devices[name]
        return pcells.load("cmim", {"w": um(device.um("w")), "l": um(device.um("l"))}, self.cache), device.um("w")

    # floorplan

    def rows(self):
        m = self.mos

        # keep each pair finger within the latch-up reach of the tap strip below it
        first = self.split("xm1", PAIR_UNITS)
        second = self.split("xm2", PAIR_UNITS, swap=True)
        pair = [unit for couple in zip(first, second) for unit in couple]
        self.pair = pair
        rows = {}
        rows["far"] = Row("far", [
            Segment("n", [m("xs5hn"), m("xs5ln"), m("xs6n")], "VSS"),
            Segment("p", [m("xs5hp"), m("xs5lp"), m("xs6p")], "AVDD")],
            flip=True, d_order=["VXH", "VXL", "VSH", "AVDD", "far", "VSS"],
            g_order=["P_REFHI", "P_REFLO", "P_AMP", "P_REFHI_B", "P_REFLO_B", "P_AMP_B"])
        rows["switch"] = Row("switch", [
            Segment("n", [m("xs7dn"), m("xs7n"), m("xs4dn"), m("xs4n", swap=True)], "VSS"),
            Segment("p", [m("xs4p"), m("xs4dp"), m("xs7p", swap=True), m("xs7dp")], "AVDD")],
            flip=True, d_order=["RES", "AVDD", "x", "VSS", "top"], links=[("RES", [("xs4n", 1), ("xs4p", 0)])],
            shields=["xs4n", "xs4p", "xs7n", "xs7p"])

        # put the tail east of the pair, because the row is centred on the x trunk and would overrun the west ring
        rows["input"] = Row("input", [
            Segment("n", self.dummy("xm1") + pair + self.dummy("xm1") + [m("xmt")], "VSS")],
            d_order=["VSS", "tail", "f1", "f2"], g_order=["VCM", "IBIAS", "x", "VSS"],
            gaps={first[0].name: 3.0})
        rows["sink"] = Row("sink", [
            Segment("n", [m("xmpd1"), m("xmb0"), m("xmb1"), m("xmb2"), m("xmpd4"), m("xmbnc"), m("xbpt"), m("xbp1"),
                          m("xbp2"), m("xmns1"), m("xmnc1"), m("xmpd5"), m("xmnc2"), m("xmns2"), m("xbn3"), m("xbn4"),
                          m("xmpd6")], "VSS")],
            d_order=["OUT", "n1", "s1", "s2", "gbn", "VSS"])
        rows["source"] = Row("source", [
            Segment("p", [m("xmpb1"), m("xmpb3"), m("xbnt"), m("xmp1"), m("xmp2"), m("xmpd2")], "AVDD")])
        rows["cascode"] = Row("cascode", [
            Segment("p", [m("xmpbc"), m("xmpd3"), m("xmpc1"), m("xmpc2"), m("xmpd7"), m("xbp3"), m("xbp4"), m("xbn1"),
                          m("xbn2")], "AVDD")])
        return rows

    def build(self, out):
        canvas = self.canvas
        cap_cell, side = self.caps()
        rows = self.rows()
        order = ["far", "switch", "input", "sink", "source", "cascode"]

        # place rows in x
        xs = {"far": X0 + CAP_PITCH, "sink": X0 + 4.0, "source": X0 + 4.0, "cascode": X0 + 4.0}
        trunk = X0 + 2 * CAP_PITCH + side / 2
        for name, row in rows.items():
            row.shift(xs.get(name, 0.0))

        # centre S4's RES link over the gap between xcd2 and xcc1, where RES leaves the array
        switch = rows["switch"]
        switch.shift(X0 + 4 * CAP_PITCH + (side + CAP_PITCH) / 2 - switch.links[0][1])
        pair_middle = (rows["input"].where(self.pair[0]) + rows["input"].where(self.pair[-1]) + self.pair[-1].width) / 2
        rows["input"].shift(trunk - pair_middle)

        # stack rows and the capacitor row in y
        y = 4.0
        rows["far"].y = y + rows["far"].below()
        y = rows["far"].y + rows["far"].above() + 3.0
        cap_y = y + 0.6
        y = cap_y + side + 0.6 + 6.0
        for name in order[1:]:
            row = rows[name]
            row.y = y + row.below()
            y = row.y + row.above() + (6.0 if name == "sink" else 1.5)
        top_edge = y + 3.0
        right_edge = X0 + (4 + len(self.loads)) * CAP_PITCH + side + 0.6 + 6.0

        for row in rows.values():
            row.draw_devices(canvas)
        tracks = {}
        for row in rows.values():
            row.draw_stubs(canvas, tracks)
        self.rows_, self.tracks, self.trunk, self.cap_y, self.side = rows, tracks, trunk, cap_y, side
        self.edges = (0.0, 0.0, right_edge, top_edge)

        spines = Spines(X0 - 4.0, right_edge - 3.0)
        self.capacitors(cap_cell, spines)
        self.x_group(spines)
        self.route_spines(spines)
        spines.draw(canvas)
        draw_tracks(canvas, rows, tracks)
        self.rings()
        self.wells()
        canvas.write(out)
        print(f"layout: {out} ({right_edge:.1f} um x {top_edge:.1f} um)")

    # capacitor array

    def capacitors(self, cell, spines):
        canvas, side, y0 = self.canvas, self.side, self.cap_y
        names = ["xcd1", "xcin1", "xcfb", "xcin2", "xcd2"] + self.loads
        self.cap_x = {name: X0 + index * CAP_PITCH for index, name in enumerate(names)}
        # draw each load unit at its own size from the west edge of its pitch; the array units share one cell
        for name in names:
            unit = self.caps(name)[0] if name in self.loads else cell
            canvas.cell.add(gdstk.Reference(unit, (self.cap_x[name], y0)))
        far_row = self.rows_["far"]
        spines.block(X0 - 1.0, y0 - 2.0, self.cap_x[names[-1]] + side + 1.0, y0 + side + 2.0)

        def feed(net, x, top, half=1.0):
            """A Metal4 line from the far row's channel up to a plate or guard, with Via4 cuts under it."""
            spines.add(net, far_row.track_y("d", net), top, x, fixed=True)
            self.tracks.setdefault(("far", "d", net), []).append(x)
            canvas.rect("Metal4", x - half, top - 1.0, x + half, top + 1.0)
            canvas.cuts("Metal4", x - half, top - 1.0, x + half, top + 1.0)

        # bottom plates of the far side and of every unit tied to VSS
        for name, net in [("xcin1", "far"), ("xcin2", "far"), ("xcd1", "VSS"), ("xcd2", "VSS")] + [
                (load, "VSS") for load in self.loads]:
            feed(net, self.cap_x[name] + side / 2, y0 + 2.0)

        # guard every gap between plates on Metal5, so that no top plate sees a neighbour's bottom plate
        self.gaps = []
        for left, right in zip(names, names[1:]):
            middle = (self.cap_x[left] + side + 0.6 + self.cap_x[right] - 0.6) / 2
            self.gaps.append(middle)
            canvas.rect("Metal5", middle - GUARD / 2, y0 - 1.6, middle + GUARD / 2, y0 + side + 1.6)
            feed("VSS", middle, y0 - 0.4, GUARD / 2)

        # dummy top plates to VSS through TopMetal2 and a pad off the plate
        for name, pad, tab in [("xcd1", (self.cap_x["xcd1"] - 2.6, y0 + side / 2),
                                (self.cap_x["xcd1"] - 3.5, y0 + side / 2 - 1.5, self.cap_x["xcd1"], y0 + side / 2 + 1.5)),
                               ("xcd2", (self.cap_x["xcd2"] + side / 2, y0 - 2.7),
                                (self.cap_x["xcd2"] + side / 2 - 1.5, y0 - 3.6, self.cap_x["xcd2"] + side / 2 + 1.5, y0))]:
            plate = (self.cap_x[name] + side / 2, y0 + side / 2)
            canvas.rect("Metal5", *tab)
            canvas.stack(*pad, "Metal5", "TopMetal2")
            canvas.stack(*plate, "TopMetal1", "TopMetal2")
            canvas.rect("TopMetal2", min(pad[0], plate[0]) - 1.0, min(pad[1], plate[1]) - 1.0,
                        max(pad[0], plate[0]) + 1.0, max(pad[1], plate[1]) + 1.0)

        # RES: feedback bottom plate on Metal3 under the array, out north between xcd2 and xcc1
        f = self.cap_x["xcfb"]
        gap = self.gaps[4]
        line = y0 + side - 2.5
        riser = y0 + side + 4.0
        start = f + side - 3.0
        canvas.rect("Metal4", start - 1.0, line - 1.0, start + 1.0, line + 1.0)
        canvas.cuts("Metal4", start - 1.0, line - 1.0, start + 1.0, line + 1.0)
        canvas.rect("Metal3", start - 1.0, line - 1.0, start + 1.0, line + 1.0)
        canvas.cuts("Metal3", start - 1.0, line - 1.0, start + 1.0, line + 1.0)
        canvas.rect("Metal3", start, line - 0.25, gap + 0.25, line + 0.25)
        canvas.stack(gap, line, "Metal3", "Metal4")
        canvas.stack(gap, riser, "Metal4", "TopMetal2")

        # cover the Metal3 line with VSS on Metal4 where the slits beside the guards would show it to the top plates
        cover = (start + 1.5, line - 0.9, gap - 1.0, line + 0.9)
        canvas.rect("Metal4", *cover)
        for middle in self.gaps[2:4]:
            canvas.cuts("Metal4", middle - GUARD / 2, line - 0.9, middle + GUARD / 2, line + 0.9)
        bar = y0 + side - 3.0
        canvas.rect("TopMetal2", gap - 1.0, bar - 1.0, gap + 1.0, riser + 1.0)
        canvas.rect("TopMetal2", gap - 1.0, bar - 1.0, self.cap_x[self.loads[-1]] + side / 2 + 1.0, bar + 1.0)
        for name in self.loads:
            canvas.stack(self.cap_x[name] + side / 2, bar, "TopMetal1", "TopMetal2")
        self.res_spine = (gap, line)

    # X group: x and top on TopMetal2 above the plates

    def x_group(self, spines):
        canvas, side, y0, trunk = self.canvas, self.side, self.cap_y, self.trunk
        rows = self.rows_
        switch, inputs = rows["switch"], rows["input"]
        x_switch = switch.track_y("d", "x")
        x_input = inputs.track_y("g", "x")
        top_switch = switch.track_y("d", "top")
        c1, c2 = self.cap_x["xcin1"], self.cap_x["xcin2"]
        plate = y0 + side - 3.0

        # top: a riser from each 2C unit north to the switch row, so that no top wire crosses the feedback unit
        for riser in (c1 + side - 3.0, c2 + 3.0):
            canvas.stack(riser, plate, "TopMetal1", "TopMetal2")
            canvas.rect("TopMetal2", riser - 1.0, plate - 1.0, riser + 1.0, top_switch + 1.0)
            canvas.stack(riser, top_switch, "Metal3", "TopMetal2")
            self.tracks.setdefault(("switch", "d", "top"), []).append(riser)

        # x: one trunk from the feedback plate north to the input pair, dropping to the switch row on its way
        start = y0 + side - 3.0
        canvas.stack(trunk, start, "TopMetal1", "TopMetal2")
        canvas.rect("TopMetal2", trunk - 1.0, start - 1.0, trunk + 1.0, x_input + 1.0)
        for y, name, channel in [(x_switch, "switch", "d"), (x_input, "input", "g")]:
            canvas.stack(trunk, y, "Metal3", "TopMetal2")
            self.tracks.setdefault((name, channel, "x"), []).append(trunk)

        # run VSS between the top and x tracks as far as either reaches, so that a floating top in hold can't pull x
        reach = self.tracks[("switch", "d", "x")] + self.tracks[("switch", "d", "top")]
        self.tracks[("switch", "d", "VSS")] += [min(reach), max(reach)]

        # run AVDD on past S4 on the same side, between RES and the x track
        xs4 = [x for x in self.tracks[("switch", "d", "x")] if x < min(self.tracks[("switch", "d", "RES")])]
        self.tracks[("switch", "d", "AVDD")].append(max(xs4))
        spines.block(trunk - 10.0, y0, max(trunk + 10.0, switch.x1 + 1.0), x_input + 2.0, QUIET)
        spines.block(trunk - 1.5, x_switch - 1.5, trunk + 1.5, x_switch + 1.5)
        spines.block(trunk - 1.5, x_input - 1.5, trunk + 1.5, x_input + 1.5)

    # Metal4 spines between channels and to the pins

    def route_spines(self, spines):
        rows, tracks = self.rows_, self.tracks
        _, bottom, _, top = self.edges
        by_net = {}
        for (name, channel, net), xs in tracks.items():
            by_net.setdefault(net, []).append((name, channel, xs))

        # fixed spines first: RES, AVDD
        gap, line = self.res_spine
        res_y = rows["switch"].track_y("d", "RES")
        spines.add("RES", line, res_y, gap, fixed=True)
        self.tracks[("switch", "d", "RES")].append(gap)
        self.pins = {"RES": ("TopMetal2", self.cap_x[self.loads[-1]] + self.side / 2, line - 0.5)}
        east = self.edges[2] - 4.0
        avdd = [(name, channel) for name, channel, _ in by_net["AVDD"]]
        ys = [rows[name].track_y(channel, "AVDD") for name, channel in avdd]
        spines.add("AVDD", min(ys), max(ys), east, fixed=True)
        for name, channel in avdd:
            self.tracks[(name, channel, "AVDD")].append(east)
        self.via3 = [(gap, res_y)] + [(east, y) for y in ys]

        for net, places in sorted(by_net.items()):
            if net in ("VSS", "AVDD", "RES", "x", "top"):
                continue
            port = net in self.ports
            if len(places) < 2 and not port:
                continue
            ys = [rows[name].track_y(channel, net) for name, channel, _ in places]
            low, high = min(ys), max(ys)
            if port and net in BOTTOM_PINS:
                low = bottom + 1.5
            elif port:
                high = top - 1.5
            fixed = [x for (_n, spine_x, _a, _b) in spines.placed if _n == net for x in [spine_x]]
            xs = sorted(x for _, _, group in places for x in group)
            want = xs[len(xs) // 2]
            x = spines.add(net, low, high, want)
            for name, channel, _ in places:
                self.tracks[(name, channel, net)].append(x)
                self.via3.append((x, rows[name].track_y(channel, net)))
            if port:
                self.pins[net] = ("Metal4", x, low if net in BOTTOM_PINS else high)

        # Via3 where each spine meets a track of its net
        for net, x, y0, y1 in spines.placed:
            for (name, channel, other), _ in tracks.items():
                y = rows[name].track_y(channel, other)
                if other == net and y0 - 0.01 <= y <= y1 + 0.01 and (x, y) not in self.via3:
                    self.via3.append((x, y))
        for x, y in self.via3:
            self.canvas.square("Via3", x, y, 0.19)
        for net, (metal, x, y) in self.pins.items():
            self.canvas.label(metal, net, x, y)

    # rings and wells

    def rings(self):
        canvas, rows = self.canvas, self.rows_
        x0, y0, x1, y1 = self.edges
        width = 0.8

        # substrate ring on VSS
        for a, b, c, d in self.ring(x0, y0, x1, y1, width):
            canvas.rect("Activ", a, b, c, d)
            canvas.rect("Metal1", a, b, c, d)
            canvas.rect("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            self.contacts(a, b, c, d)
        canvas.label("Metal1", "VSS", x0 + width / 2, (y0 + y1) / 2)
        for (name, channel, net), xs in self.tracks.items():
            if net == "VSS":
                y = rows[name].track_y(channel, net)
                xs.append(x0 + width / 2)
                canvas.stack(x0 + width / 2, y, "Metal1", "Metal3")

        # N-well ring on AVDD around the PMOS rows
        source, cascode = rows["source"], rows["cascode"]
        a = min(source.x, cascode.x) - 3.0
        c = max(source.x1, cascode.x1) + 3.0
        b = source.y - source.below() - 1.5
        d = cascode.y + cascode.above() + 1.5
        self.nwell_box = (a - 1.0, b - 1.0, c + 1.0, d + 1.0)
        for p, q, r, s in self.ring(a, b, c, d, width):
            canvas.rect("Activ", p, q, r, s)
            canvas.rect("Metal1", p, q, r, s)
            self.contacts(p, q, r, s)
        canvas.label("Metal1", "AVDD", a + width / 2, (b + d) / 2)
        for name in ("source", "cascode"):
            y = rows[name].track_y("d", "AVDD")
            self.tracks[(name, "d", "AVDD")].append(a + width / 2)
            canvas.stack(a + width / 2, y, "Metal1", "Metal3")
        draw_tracks(canvas, rows, {key: xs for key, xs in self.tracks.items() if key[2] in ("VSS", "AVDD")})

    @staticmethod
    def ring(x0, y0, x1, y1, width):
        """Four sides that meet without overlapping, so that no two contacts merge at a corner."""
        return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width),
                (x1 - width, y0 + width, x1, y1 - width)]

    def contacts(self, x0, y0, x1, y1):
        nx = max(1, int((x1 - x0 - 0.3) / 0.5))
        ny = max(1, int((y1 - y0 - 0.3) / 0.5))
        for i in range(nx):
            for j in range(ny):
                cx = x0 + (x1 - x0) * (i + 0.5) / nx
                cy = y0 + (y1 - y0) * (j + 0.5) / ny
                self.canvas.square("Cont", cx, cy, 0.16)

    def wells(self):
        x0, y0, x1, y1 = self.edges
        self.canvas.rect("NWell", *self.nwell_box)
        self.canvas.rect("ThickGateOx", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "cells/amp.sp"))
    parser.add_argument("--build", default=str(ROOT / "build/layout"))
    args = parser.parse_args()
    Path(args.build).mkdir(parents=True, exist_ok=True)
    Amp(args.schematic, args.build).build(Path(args.build, "amp.gds"))


if __name__ == "__main__":
    main()
