import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("tia_energy")

# PITCHES
X0 = 6.0
DEVICE_GAP = 1.2
ROW_GAP = 3.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.6
SPINE_SPACE = 1.0

# drop, track and spine widths (um)
HEAVY = {"vss": (1.6, 2.0, 3.0), "vdd12": (1.6, 2.0, 3.0), "out": (1.2, 1.6, 2.0), "tail": (1.2, 1.6, 2.0)}
SIGNAL = (0.6, 0.8, 1.0)


def widths(net):
    return HEAVY.get(net, SIGNAL)


def shapes(cell, layer):
    """Bounding boxes of one layer, duplicates dropped, left to right."""
    boxes = {tuple(round(v, 4) for point in p.bounding_box() for v in point)
             for p in cell.polygons if (p.layer, p.datatype) == kit.LAYER[layer]}
    return sorted(boxes)


class Row:
    """Devices side by side over one tap strip, with one Metal4 track per net over the row."""

    def __init__(self, y, well):
        self.y = y
        self.well = well
        self.x = X0
        self.top = y
        self.drops = []          # (net, x0, x1, y0, y1): Metal3 drop landing on Metal2 over y0..y1
        self.device_y = y + 1.0 + TAP_TO_DEVICE
        self.devices = []        # active boxes of the transistors, for tap and well

    def mos(self, drain, gate, source, w, l, ng=1):
        device = kit.pcell("pmos" if self.well == "vdd12" else "nmos", w=w, l=l, ng=str(ng))
        active = max(shapes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        width, height = active[2], active[3]
        x, y = self.x, self.device_y
        top.add(gdstk.Reference(device, (x, y)))
        strips = [b for b in shapes(device, "Metal1") if b[3] - b[1] > height - 0.01]
        fingers = [b for b in shapes(device, "GatPoly") if b[3] - b[1] > height]
        finger_top = max(b[3] for b in fingers)

        pattern = [("s", source), ("d", drain), ("g", gate)]
        used = sum(widths(net)[0] for _, net in pattern)
        footprint = max(width, used + DROP_SPACE * len(pattern))
        gap = (footprint - used) / len(pattern)

        # source strips on the lower stripe, drain strips on the upper one
        middle = y + height / 2
        stripe = {"s": (y, middle - 0.15), "d": (middle + 0.15, y + height),
                  "g": (y + finger_top + 0.12, y + finger_top + 0.48)}
        for key in ("s", "d"):
            kit.rect(top, "Metal2", x, stripe[key][0], x + footprint, stripe[key][1])
        for index, box in enumerate(strips):
            center = x + (box[0] + box[2]) / 2
            y0, y1 = stripe["s" if index % 2 == 0 else "d"]
            kit.via(top, "Via1", center - 0.145, y0, center + 0.145, y1)

        # gate bar over the finger ends
        left, right = x + fingers[0][0], x + fingers[-1][2]
        kit.rect(top, "GatPoly", left, y + finger_top, right, y + finger_top + 0.6)
        for box in fingers:
            center = x + (box[0] + box[2]) / 2
            kit.rect(top, "Cont", center - 0.08, y + finger_top + 0.22, center + 0.08, y + finger_top + 0.38)
        kit.via(top, "Via1", left, stripe["g"][0], right, stripe["g"][1])
        kit.rect(top, "Metal2", x, stripe["g"][0], x + footprint, stripe["g"][1])

        position = x + gap / 2
        for key, net in pattern:
            self.drops.append((net, position, position + widths(net)[0]) + stripe[key])
            position += widths(net)[0] + gap

        self.devices.append((x, y, x + width, y + height))
        self.top = max(self.top, y + finger_top + 1.0)
        self.x = x + footprint + DEVICE_GAP
        return device

    def dummy(self, w, l, ng=1):
        return self.mos(self.well, self.well, self.well, w, l, ng)

    def resistor(self, device, first, second):
        """An rppd PCell, upright; a bent one has both ends at the bottom."""
        x, y = self.x + 0.2, self.device_y + 0.5
        top.add(gdstk.Reference(device, (x, y)))
        width = max(b[2] for b in shapes(device, "GatPoly"))
        ends = shapes(device, "Metal1")
        straight = len({round(b[1], 2) for b in ends}) == 2
        if straight:
            # the upper end comes down over the body, the lower end beside it
            upper = max(ends, key=lambda b: b[1])
            lower = min(ends, key=lambda b: b[1])
            drop = min(widths(first)[0], width - 0.04)
            center = x + (upper[0] + upper[2]) / 2
            pad = (y + upper[1], y + upper[3])
            kit.via(top, "Via1", x + upper[0], pad[0], x + upper[2], pad[1])
            kit.rect(top, "Metal2", center - drop / 2, pad[0], center + drop / 2, pad[1] + 0.3)
            self.drops.append((first, center - drop / 2, center + drop / 2, pad[0], pad[1] + 0.3))
            pad = (y + lower[1], y + lower[3])
            side = widths(second)[0]
            kit.via(top, "Via1", x + lower[0], pad[0], x + lower[2], pad[1])
            kit.rect(top, "Metal2", x + lower[0], pad[0] - 0.6, x + width + 0.8 + side, pad[1])
            self.drops.append((second, x + width + 0.8, x + width + 0.8 + side, pad[0] - 0.6, pad[1]))
            right = x + width + 0.8 + side
            self.top = max(self.top, y + upper[3] + 0.5)
        else:
            ends = sorted(ends, key=lambda b: b[0])
            pitch = ends[1][0] - ends[0][0]
            for net, box in zip((first, second), ends):
                drop = min(widths(net)[0], pitch - 0.25)
                center = x + (box[0] + box[2]) / 2
                pad = (y + box[1], y + box[3])
                kit.via(top, "Via1", center - 0.145, pad[0], center + 0.145, pad[1])
                kit.rect(top, "Metal2", center - drop / 2, pad[0] - 0.6, center + drop / 2, pad[1])
                self.drops.append((net, center - drop / 2, center + drop / 2, pad[0] - 0.6, pad[1]))
            right = x + width
            self.top = max(self.top, y + device.bounding_box()[1][1] + 0.5)
        self.x = right + 1.6
        return device

    def skip(self, distance):
        self.x += distance

    def finish(self, tracks):
        """Tap strip and well under the transistors and the row's tracks; returns the next row's base."""
        if self.devices:
            x0 = min(b[0] for b in self.devices) - 1.0
            x1 = max(b[2] for b in self.devices) + 1.0
            tap = kit.pcell("ntap1" if self.well == "vdd12" else "ptap1", w=f"{x1 - x0 + 4.0:.2f}u", l="1u")
            top.add(gdstk.Reference(tap, (x0 - 4.0, self.y)))
            kit.via(top, "Via1", x0 - 3.6, self.y + 0.2, x0 - 2.0, self.y + 0.8)
            self.drops.append((self.well, x0 - 3.6, x0 - 2.0, self.y + 0.2, self.y + 0.8))
            if self.well == "vdd12":
                y1 = max(b[3] for b in self.devices)
                kit.rect(top, "NWell", x0 - 4.6, self.y - 0.6, x1 + 0.6, y1 + 0.6)

        nets = []
        for net, *_ in self.drops:
            if net not in nets:
                nets.append(net)
        level = self.y
        for net in nets:
            x0 = min(d[1] for d in self.drops if d[0] == net)
            x1 = max(d[2] for d in self.drops if d[0] == net)
            band = (level, level + widths(net)[1])
            tracks.append((net, x0, x1) + band)
            for _, left, right, y0, y1 in (d for d in self.drops if d[0] == net):
                kit.via(top, "Via2", left, y0, right, y1)
                kit.rect(top, "Metal3", left, min(y0, band[0]), right, max(y1, band[1]))
                kit.via(top, "Via3", left, band[0], right, band[1])
            level = band[1] + TRACK_SPACE
        self.top = max(self.top, level)
        return self.top + ROW_GAP


tracks = []
y = 0.0

# NMOS ROW
# bias mirror, then the load mirror in common centroid, then the output device
row = Row(y, "vss")
row.mos("ib", "ib", "vss", "2u", "1u")
row.mos("pbias", "ib", "vss", "2u", "1u")
row.skip(1.0)
row.dummy("4u", "1u")
for side in "abba":
    drain = "nd" if side == "a" else "n1"
    row.mos(drain, "nd", "vss", "4u", "1u")
row.dummy("4u", "1u")
row.skip(1.0)
row.mos("out", "n1", "vss", "40u", "1u", 8)
y = row.finish(tracks)

# PMOS ROW
# bias diode, tail and output source side by side on pbias, the input pair in common centroid, and
# the feedback and nulling resistors beside the pair, so in stays short
row = Row(y, "vdd12")
row.mos("pbias", "pbias", "vdd12", "5u", "0.5u")
row.mos("tail", "pbias", "vdd12", "40u", "0.5u", 8)
row.mos("out", "pbias", "vdd12", "100u", "0.5u", 20)
row.skip(1.0)
row.dummy("12u", "0.5u", 2)
for side in "rnnr":
    drain, gate = ("nd", "in") if side == "n" else ("n1", "vref")
    row.mos(drain, gate, "tail", "12u", "0.5u", 2)
row.dummy("12u", "0.5u", 2)
row.skip(2.0)
# RE, the energy feedback resistor
row.resistor(kit.pcell("rppd", w="1u", l="71u"), "out", "in")
row.resistor(kit.pcell("rppd", w="1u", l="4u"), "n1", "nz")
height = row.finish(tracks) - ROW_GAP

# SPINES
# Metal3 verticals right of the rows; the input and its feedback nets lie nearest the capacitors.
rows_end = max(t[2] for t in tracks) + 2.0
order = ["vss", "vdd12", "ib", "vref", "pbias", "tail", "nd", "n1", "nz", "out", "in"]
spine = {}
x = rows_end
for net in order:
    spine[net] = (x, x + widths(net)[2])
    x += widths(net)[2] + SPINE_SPACE
spines_end = x

PORTS = ("in", "vref", "out", "ib", "vdd12", "vss")
for net in order:
    bands = [t for t in tracks if t[0] == net]
    x0, x1 = spine[net]
    y0 = min(t[3] for t in bands)
    y1 = max(t[4] for t in bands)
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    if net in PORTS:
        kit.pin(top, "Metal3", net, x0, y1 - 1.0, x1, y1)
    for _, left, _, b0, b1 in bands:
        kit.rect(top, "Metal4", left, b0, x1, b1)
        kit.via(top, "Via3", x0, b0, x1, b1)

# CAPACITORS
# Cc and the two CE halves share one Metal5 bottom plate on out, the low-impedance side, so the
# plate's capacitance to the substrate stays off in and nz. The PMOS row's tracks of the three
# nets run on into the capacitor block.
CE, CC = 30.1, 26.0
ce = kit.pcell("cmim", w=f"{CE}u", l=f"{CE}u")
cc = kit.pcell("cmim", w=f"{CC}u", l=f"{CC}u")
cap_x = spines_end + 8.0
cap_y = 0.6
places = {"ce1": (cap_x, cap_y), "ce2": (cap_x + CE + 2.0, cap_y), "cc": (cap_x, cap_y + CE + 2.0)}
top.add(gdstk.Reference(ce, places["ce1"]))
top.add(gdstk.Reference(ce, places["ce2"]))
top.add(gdstk.Reference(cc, places["cc"]))
plate = (cap_x - 0.6, cap_y - 0.6, cap_x + 2 * CE + 2.6, cap_y + CE + CC + 2.6)
kit.rect(top, "Metal5", *plate)
kit.rect(top, "TopMetal1", places["ce1"][0] + CE / 2, places["ce1"][1] + CE / 2 - 3.0,
         places["ce2"][0] + CE / 2, places["ce1"][1] + CE / 2 + 3.0)
band = {net: next(t[3:] for t in tracks if t[0] == net and t[4] > row.y) for net in ("out", "in", "nz")}

# bottom plate down to out
y0, y1 = band["out"]
kit.rect(top, "Metal4", spine["out"][1], y0, cap_x + 10.0, y1)
kit.via(top, "Via4", cap_x + 2.0, y0, cap_x + 10.0, y1)


def top_plate(net, target_x, target_y):
    """Island left of the plate on the net's band, up to TopMetal1, and a TopMetal1 arm into the top plate."""
    y0, y1 = band[net]
    island = (spines_end + 1.0, y0, spines_end + 4.0, y1)
    kit.rect(top, "Metal4", spine[net][1], y0, island[2], y1)
    kit.via(top, "Via4", *island)
    metal5 = (island[0], island[1] - 0.5, island[2], island[3] + 0.5)
    kit.via(top, "TopVia1", *metal5)
    kit.rect(top, "TopMetal1", metal5[0] - 0.5, min(metal5[1] - 0.5, target_y - 1.0), metal5[2] + 0.5,
             max(metal5[3] + 0.5, target_y + 1.0))
    kit.rect(top, "TopMetal1", metal5[0], target_y - 1.0, target_x, target_y + 1.0)


top_plate("in", places["ce1"][0] + CE / 2, sum(band["in"]) / 2)

# nz reaches its plate on a strap above the rows
center = places["cc"][1] + CC / 2
band["nz"] = (center - 0.5, center + 0.5)
kit.rect(top, "Metal3", spine["nz"][0], next(t[3] for t in tracks if t[0] == "nz"), spine["nz"][1], center + 0.5)
kit.via(top, "Via3", spine["nz"][0], center - 0.5, spine["nz"][1], center + 0.5)
top_plate("nz", places["cc"][0] + CC / 2, center)

kit.write(top, kit.ROOT / "build" / "layout" / "tia_energy.gds")
bbox = top.bounding_box()
print(f"tia_energy {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
