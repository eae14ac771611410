# Device rows, their routing channels and the Metal4 spines

import gdstk

from draw import snap
from layers import layer

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
DEVICE_GAP = 1.2
SEGMENT_GAP = 4.0
TAP = (-1.3, -0.8)
LINK = (-0.56, -0.24)
FIRST_TRACK = 1.6
SHIELD_WIDTH = 0.18
M1_SPACE = 0.18
PAD_HALF = 0.145


class Mos:
    """One kit transistor, drawn by its PCell, with contacted gates and Metal2 stubs at every terminal."""

    def __init__(self, name, cell, drain, gate, source, swap=False):
        self.name, self.cell, self.nets = name, cell, (drain, gate, source)
        self.swap = swap
        number, datatype = layer("Activ.drawing")
        boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
        (x0, y0), (x1, y1) = boxes[0][0], boxes[0][1]
        for (a, b), (c, d) in boxes:
            x0, y0, x1, y1 = min(x0, a), min(y0, b), max(x1, c), max(y1, d)
        self.width, self.finger = x1 - x0, y1 - y0
        metal1 = layer("Metal1.drawing")
        poly = layer("GatPoly.drawing")
        self.columns = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 4)
                               for p in cell.polygons if (p.layer, p.datatype) == metal1})
        self.gates = sorted({(round(p.bounding_box()[0][0], 4), round(p.bounding_box()[1][0], 4))
                             for p in cell.polygons if (p.layer, p.datatype) == poly
                             and p.bounding_box()[1][1] - p.bounding_box()[0][1] > self.finger})
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError(f"{name}: {len(self.columns)} diffusion columns for {len(self.gates)} gates")

    def column_net(self, index):
        drain, _gate, source = self.nets
        first, second = (source, drain) if self.swap else (drain, source)
        return first if index % 2 == 0 else second


class Segment:
    def __init__(self, kind, devices, tap_net):
        self.kind, self.devices, self.tap_net = kind, devices, tap_net


class Row:
    """Devices side by side over a tap strip; sources and drains reach the channel below, gates the one above.
    A flipped row is mirrored, so its source and drain channel lies above it."""

    def __init__(self, name, segments, flip=False, d_order=(), g_order=(), gaps=None, links=(), shields=()):
        self.name, self.segments, self.flip = name, segments, flip
        self.links = []
        self.shields = set(shields)
        self.d_order, self.g_order = list(d_order), list(g_order)
        self.gaps = gaps or {}
        self.x, self.y = 0.0, 0.0
        self.places = []
        cursor = 0.0
        for number, segment in enumerate(self.segments):
            if number:
                cursor += SEGMENT_GAP
            segment.start = cursor
            for index, device in enumerate(segment.devices):
                if index:
                    cursor += self.gaps.get(device.name, DEVICE_GAP)
                self.places.append((device, cursor, segment))
                cursor += device.width
            segment.end = cursor
        self.length = cursor
        self.top = max(device.finger for device, _, _ in self.places) + 0.48

        # terminals as (net, x from the row start, local y where the stub starts)
        self.stubs = {"d": [], "g": []}
        for device, x, segment in self.places:
            centres = [(a + b) / 2 for a, b in device.gates]
            self.stubs["g"].append((device.nets[1], x + centres[len(centres) // 2], device.finger + 0.19))
            for index, column in enumerate(device.columns):
                self.stubs["d"].append((device.column_net(index), x + column, 0.29))
        for segment in self.segments:
            for x in (segment.start - 0.3, segment.end + 0.3):
                self.stubs["d"].append((segment.tap_net, x, -0.905))

        # join listed columns on Metal1 under the devices, with one stub at the middle
        for net, columns in links:
            xs = []
            for device_name, index in columns:
                device, x, _ = next(place for place in self.places if place[0].name == device_name)
                if device.column_net(index) != net:
                    raise ValueError(f"{device_name} column {index} is not on {net}")
                xs.append(x + device.columns[index])
            self.stubs["d"] = [stub for stub in self.stubs["d"] if not (stub[0] == net and stub[1] in xs)]
            middle = (min(xs) + max(xs)) / 2
            self.stubs["d"].append((net, middle, -0.24))
            self.links.append((xs, middle))

    @property
    def x1(self):
        return self.x + self.length

    def shift(self, x):
        self.x = x

    def where(self, device):
        return self.x + next(x for other, x, _ in self.places if other is device)

    def Y(self, local):
        return snap(self.y - local if self.flip else self.y + local)

    def rect(self, canvas, name, x0, local0, x1, local1):
        canvas.rect(name, self.x + x0, self.Y(local0), self.x + x1, self.Y(local1))

    def nets(self, channel):
        found = []
        for net, _x, _from in self.stubs[channel]:
            if net not in found:
                found.append(net)
        order = self.d_order if channel == "d" else self.g_order
        return [net for net in order if net in found] + [net for net in found if net not in order]

    def track_local(self, channel, net):
        index = self.nets(channel).index(net)
        if channel == "d":
            return -FIRST_TRACK - index * TRACK_PITCH
        return self.top + 0.7 + index * TRACK_PITCH

    def extent(self):
        """Lowest and highest local y of the row and its two channels."""
        low = -FIRST_TRACK - (len(self.nets("d")) - 1) * TRACK_PITCH - TRACK_WIDTH
        high = self.top + 0.7 + (len(self.nets("g")) - 1) * TRACK_PITCH + TRACK_WIDTH
        return low, high

    def below(self):
        """Distance from the row's origin down to its lowest shape."""
        low, high = self.extent()
        return high if self.flip else -low

    def above(self):
        low, high = self.extent()
        return -low if self.flip else high

    def draw_devices(self, canvas):
        for device, x, segment in self.places:
            canvas.cell.add(gdstk.Reference(device.cell, (self.x + x, self.y), x_reflection=self.flip))
            finger = device.finger

            # contact the gates along a poly bar
            left, right = device.gates[0][0], device.gates[-1][1]
            self.rect(canvas, "GatPoly", x + left, finger + 0.12, x + right, finger + 0.48)
            centres = [(a + b) / 2 for a, b in device.gates]
            for centre in centres:
                self.rect(canvas, "Cont", x + centre - 0.08, finger + 0.25, x + centre + 0.08, finger + 0.41)
            self.rect(canvas, "Metal1", x + centres[0] - 0.16, finger + 0.19, x + centres[-1] + 0.16, finger + 0.48)
            if device.name in self.shields:
                self.shield(canvas, device, x)
            middle = centres[len(centres) // 2]
            self.rect(canvas, "Via1", x + middle - 0.095, finger + 0.24, x + middle + 0.095, finger + 0.43)

            # land every diffusion column on a Via1, but for those joined on Metal1
            linked = {round(column, 4) for xs, _ in self.links for column in xs}
            for column in device.columns:
                if round(x + column, 4) in linked:
                    continue
                self.rect(canvas, "Metal1", x + column - 0.145, 0.0, x + column + 0.145, 0.29)
                self.rect(canvas, "Via1", x + column - 0.095, 0.05, x + column + 0.095, 0.24)

        # tie each segment to its well or the substrate
        for segment in self.segments:
            x0, x1 = segment.start - 0.6, segment.end + 0.6
            self.rect(canvas, "Activ", x0, TAP[0], x1, TAP[1])
            self.rect(canvas, "Metal1", x0, TAP[0], x1, TAP[1])
            count = int((x1 - x0 - 0.4) / 0.36)
            start = (x0 + x1) / 2 - (count - 1) * 0.18
            for i in range(count):
                cx = start + i * 0.36
                self.rect(canvas, "Cont", cx - 0.08, -1.13, cx + 0.08, -0.97)
            if segment.kind == "n":
                self.rect(canvas, "pSD", x0 - 0.1, TAP[0] - 0.1, x1 + 0.1, TAP[1] + 0.1)
            else:
                self.rect(canvas, "NWell", x0 - 1.0, TAP[0] - 1.0, x1 + 1.0, self.top + 0.3)
            for cx in (segment.start - 0.3, segment.end + 0.3):
                self.rect(canvas, "Via1", cx - 0.095, -1.145, cx + 0.095, -0.955)

        for xs, middle in self.links:
            for x in xs:
                self.rect(canvas, "Metal1", x - 0.08, LINK[0], x + 0.08, 0.0)
            self.rect(canvas, "Metal1", min(xs) - 0.08, LINK[0], max(xs) + 0.08, LINK[1])
            self.rect(canvas, "Via1", middle - 0.095, LINK[0] + 0.065, middle + 0.095, LINK[1] - 0.065)

    def shield(self, canvas, device, x):
        """Metal1 over each gate, from the gate contact's end down into the tap strip, and Metal2 on from there
        between the two stubs beside the gate. It stands between drain and source, so that their sidewall coupling
        goes to the tap net instead."""
        linked = {round(column, 4) for xs, _ in self.links for column in xs}
        for index, (a, b) in enumerate(device.gates):
            centre = x + (a + b) / 2
            left, right = centre - SHIELD_WIDTH / 2, centre + SHIELD_WIDTH / 2
            for column in device.columns:
                if x + column + PAD_HALF > left - M1_SPACE and x + column - PAD_HALF < right + M1_SPACE:
                    raise ValueError(f"{device.name}: no room for a shield between its landing pads")
            for xs, _ in self.links:
                if min(xs) - 0.08 - M1_SPACE < right and left < max(xs) + 0.08 + M1_SPACE:
                    raise ValueError(f"{device.name}: the shield would cross a link")
            self.rect(canvas, "Metal1", left, device.finger, right, TAP[1])

            # carry it up on Metal2 as far as the nearer of the two stubs' tracks
            sides = (index, index + 1)
            if any(round(x + device.columns[side], 4) in linked for side in sides):
                continue
            near = max(self.track_local("d", device.column_net(side)) for side in sides)
            tap = (TAP[0] + TAP[1]) / 2
            self.rect(canvas, "Via1", centre - 0.095, tap - 0.095, centre + 0.095, tap + 0.095)
            self.rect(canvas, "Metal2", centre - STUB_WIDTH / 2, 0.29, centre + STUB_WIDTH / 2, near)

    def draw_stubs(self, canvas, tracks):
        """Metal2 from each terminal to its net's track, with the Via2 there; tracks collects x positions."""
        for channel in ("d", "g"):
            for net, x, start in self.stubs[channel]:
                end = self.track_local(channel, net)
                tip = end - 0.145 if channel == "d" else end + 0.145
                self.rect(canvas, "Metal2", x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, tip)
                self.rect(canvas, "Via2", x - 0.095, end - 0.095, x + 0.095, end + 0.095)
                tracks.setdefault((self.name, channel, net), []).append(self.x + x)

    def track_y(self, channel, net):
        return self.Y(self.track_local(channel, net))


def draw_tracks(canvas, rows, tracks):
    for (name, channel, net), xs in tracks.items():
        row = rows[name]
        y = row.track_y(channel, net)
        canvas.rect("Metal3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)


class Spines:
    """Vertical Metal4 lines, one column per net where their spans would meet."""

    def __init__(self, x0, x1):
        self.columns = [snap(x0 + i * SPINE_PITCH) for i in range(int((x1 - x0) / SPINE_PITCH) + 1)]
        self.used = {x: [] for x in self.columns}
        self.blocked = []
        self.placed = []

    def block(self, x0, y0, x1, y1, nets=None):
        """Keep spines out of a box; only those of nets, if given."""
        self.blocked.append((x0, y0, x1, y1, set(nets) if nets else None))

    def free(self, x, y0, y1, net):
        for a, b, other in self.used[x]:
            if other != net and a < y1 + 1.0 and b > y0 - 1.0:
                return False
        for bx0, by0, bx1, by1, nets in self.blocked:
            if (nets is None or net in nets) and bx0 - 0.6 < x < bx1 + 0.6 and by0 < y1 and by1 > y0:
                return False
        return True

    def add(self, net, y0, y1, want, fixed=False):
        if fixed:
            x = snap(want)
            self.used.setdefault(x, [])
        else:
            choices = sorted(self.columns, key=lambda column: abs(column - want))
            x = next((column for column in choices if self.free(column, y0, y1, net)), None)
            if x is None:
                raise RuntimeError(f"no free Metal4 column for {net}")
        self.used[x].append((y0, y1, net))
        self.placed.append((net, x, y0, y1))
        return x

    def draw(self, canvas):
        for _net, x, y0, y1 in self.placed:
            canvas.rect("Metal4", x - SPINE_WIDTH / 2, y0 - 0.25, x + SPINE_WIDTH / 2, y1 + 0.25)
