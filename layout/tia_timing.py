import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("tia_timing")

# PITCHES
X0 = 6.0             # first device of every row
DEVICE_GAP = 1.5
ROW_GAP = 4.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.8

# drop, track and spine widths (um), by net
WIDTH = {"vss": (2.0, 2.0, 3.0), "vdd12": (2.0, 2.0, 3.0), "tail": (1.0, 1.0, 1.2),
         "in": (0.5, 0.5, 0.5), "out": (0.8, 0.8, 0.8)}
SIGNAL = (0.8, 0.8, 1.0)


def width(net, level):
    return WIDTH.get(net, SIGNAL)[level]


def shapes(cell, layer):
    """Boxes of one layer, left to right; the PMOS PCell draws some of them twice."""
    boxes = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == kit.LAYER[layer]}
    return [((x0, y0), (x1, y1)) for x0, y0, x1, y1 in sorted(boxes)]


class Row:
    """Devices side by side over one tap strip, with one M4 track per net above the row."""

    def __init__(self, y, tap, pmos=False):
        self.y = y
        self.tap = tap
        self.pmos = pmos
        self.x = X0
        self.top = y
        self.drops = []          # (net, x0, x1, y0, y1): M3 drop landing on M2 over y0..y1
        self.device_y = y + 1.0 + TAP_TO_DEVICE
        self.boxes = []
        self.tap_end = X0

    def mos(self, drain, gate, source, w, l, ng, sets=1):
        device = kit.pcell("pmos" if self.pmos else "nmos", w=w, l=l, ng=str(ng))
        active = shapes(device, "Activ")
        wide = max(box[1][0] for box in active)
        height = max(box[1][1] for box in active)
        x, y = self.x, self.device_y
        top.add(gdstk.Reference(device, (x, y)))

        pattern = []
        for _ in range(max(sets, int(wide // 16))):
            pattern += [("s", source), ("d", drain), ("g", gate)]
        used = sum(width(net, 0) for _, net in pattern)
        footprint = max(wide, used + DROP_SPACE * len(pattern))
        gap = (footprint - used) / len(pattern)

        # source and drain stripes over tall fingers, below the active area for short ones
        strips = [box for box in shapes(device, "Metal1") if box[1][1] - box[0][1] > height - 0.01]
        if height >= 0.9:
            middle = y + height / 2
            split, inset = (0.5, 0.6) if height >= 4 else (0.15, 0.0)
            stripe = {"s": (y, middle - split), "d": (middle + split, y + height - inset)}
        else:
            stripe = {"d": (y - 0.55, y - 0.26), "s": (y - 1.15, y - 0.86)}
            for index, box in enumerate(strips):
                center = x + (box[0][0] + box[1][0]) / 2
                bottom = stripe["s" if index % 2 == 0 else "d"][0]
                kit.rect(top, "Metal1", center - 0.08, bottom, center + 0.08, y + 0.1)
        stripe["g"] = (y + height + 0.30, y + height + 0.66)
        for key in ("s", "d"):
            kit.rect(top, "Metal2", x, stripe[key][0], x + footprint, stripe[key][1])
        for index, box in enumerate(strips):
            center = x + (box[0][0] + box[1][0]) / 2
            y0, y1 = stripe["s" if index % 2 == 0 else "d"]
            kit.via(top, "Via1", center - 0.145, y0, center + 0.145, y1)

        # gate bar
        fingers = [box for box in shapes(device, "GatPoly") if box[1][1] - box[0][1] > height]
        left, right = x + fingers[0][0][0] - 0.1, x + fingers[-1][1][0] + 0.1
        kit.rect(top, "GatPoly", left, y + height + 0.18, right, y + height + 0.78)
        for box in fingers:
            center = x + (box[0][0] + box[1][0]) / 2
            kit.rect(top, "Cont", center - 0.08, y + height + 0.40, center + 0.08, y + height + 0.56)
        kit.via(top, "Via1", left, stripe["g"][0], right, stripe["g"][1])
        kit.rect(top, "Metal2", x, stripe["g"][0], x + footprint, stripe["g"][1])

        position = x + gap / 2
        for key, net in pattern:
            self.drops.append((net, position, position + width(net, 0)) + stripe[key])
            position += width(net, 0) + gap

        self.boxes.append((x, y, x + wide, y + height))
        self.top = max(self.top, y + height + 1.0)
        self.x = x + footprint + DEVICE_GAP
        self.tap_end = self.x
        return x, x + footprint

    def resistor(self, first, second, w, l, bends=0):
        """rppd with an odd number of bends, so both ends face the tap strip."""
        device = kit.pcell("rppd", w=w, l=l, b=str(bends))
        x, y = self.x + 0.2, self.device_y
        top.add(gdstk.Reference(device, (x, y)))
        ends = [box for box in shapes(device, "Metal1")]
        for net, box in zip((first, second), ends):
            x0, x1 = x + box[0][0], x + box[1][0]
            kit.via(top, "Via1", x0, y + box[0][1], x1, y + box[1][1])
            kit.rect(top, "Metal2", x0, y + box[0][1] - 0.3, x1, y + box[1][1])
            self.drops.append((net, x0, x1, y + box[0][1], y + box[1][1]))
        (_, _), (right, height) = device.bounding_box()
        self.top = max(self.top, y + height + 1.0)
        self.x = x + right + DEVICE_GAP
        return x, x + right

    def skip(self, distance):
        self.x += distance

    def finish(self, tracks, order=()):
        """Tap strip, well and the row's tracks; returns the next row's base."""
        tap = kit.pcell("ntap1" if self.pmos else "ptap1", w=f"{self.tap_end - X0 + 5.0:.2f}u", l="1u")
        top.add(gdstk.Reference(tap, (X0 - 5.0, self.y)))
        self.drops.append((self.tap, X0 - 4.5, X0 - 2.5, self.y + 0.03, self.y + 0.97))
        kit.via(top, "Via1", X0 - 4.5, self.y + 0.03, X0 - 2.5, self.y + 0.97)

        if self.pmos:
            x1 = max(box[2] for box in self.boxes) + 0.6
            y1 = max(box[3] for box in self.boxes) + 1.4
            kit.rect(top, "NWell", X0 - 6.0, self.y - 1.0, x1, y1)

        nets = list(order)
        for net, *_ in self.drops:
            if net not in nets:
                nets.append(net)
        level = self.top + 0.5
        for net in nets:
            mine = [d for d in self.drops if d[0] == net]
            if not mine:
                continue
            band = (level, level + width(net, 1))
            tracks.append((net, min(d[1] for d in mine), max(d[2] for d in mine)) + band)
            for _, left, right, y0, y1 in mine:
                kit.via(top, "Via2", left, y0, right, y1)
                kit.rect(top, "Metal3", left, min(y0, band[0]), right, max(y1, band[1]))
                kit.via(top, "Via3", left, band[0], right, band[1])
            level = band[1] + TRACK_SPACE
        self.top = level
        return self.top + ROW_GAP


tracks = []
rows = {}


def place(name, row, order):
    rows[name] = row
    return row.finish(tracks, order=order)


# BIAS AND TAIL
# tail halves on both sides of the diode; the power-up pull-down beside them
row = Row(0.0, "vss")
row.mos("tail", "ib", "vss", "15u", "1u", 3)
row.mos("ib", "ib", "vss", "2u", "1u", 1)
row.mos("tail", "ib", "vss", "15u", "1u", 3)
row.skip(3.0)
row.resistor("high", "vss", "0.5u", "23.28u", 79)
y = place("bias", row, ("vss", "high", "ib", "tail"))

# CLAMPS
# wide, short devices, two rows away from the input pair
row = Row(y, "vss")
row.mos("in", "high", "vss", "200u", "0.13u", 40, sets=2)
row.mos("vdd12", "out", "in", "200u", "0.13u", 40, sets=2)
y = place("clamp", row, ("in", "high", "vss", "vdd12", "out"))

# POWER-UP SENSE
# XMps sits in its own well on the input, tied by this row's ntap.
row = Row(y + 1.5, "in", pmos=True)
row.mos("high", "vref", "in", "40u", "0.5u", 8)
y = place("sense", row, ("in", "vref", "high")) + 1.5

# INPUT PAIR
# ABBA halves between dummies, the feedback resistor on the left
row = Row(y, "vss")
row.resistor("in", "out", "1u", "12.365u", 7)
row.skip(1.0)
row.mos("vss", "vss", "vss", "16u", "1u", 2)
for side in "abba":
    drain, gate = ("out", "in") if side == "a" else ("nref", "vref")
    row.mos(drain, gate, "tail", "16u", "1u", 2)
row.mos("vss", "vss", "vss", "16u", "1u", 2)
y = place("pair", row, ("in", "vref", "tail", "vss", "nref", "out"))

# MIRROR LOAD
row = Row(y + 1.5, "vdd12", pmos=True)
row.mos("vdd12", "vdd12", "vdd12", "14u", "1u", 2)
for side in "abbaabba":
    drain = "nref" if side == "a" else "out"
    row.mos(drain, "nref", "vdd12", "14u", "1u", 2)
row.mos("vdd12", "vdd12", "vdd12", "14u", "1u", 2)
height = place("load", row, ("vdd12", "nref", "out")) - ROW_GAP

# SPINES
# in and out rise on the left beside the feedback network, everything else on the right.
rows_end = max(t[2] for t in tracks) + 3.0
spine = {"in": (-1.5, -1.0), "out": (-4.5, -3.7)}
x = rows_end
for net in ("ib", "tail", "high", "vref", "nref", "vdd12", "vss"):
    spine[net] = (x, x + width(net, 2))
    x += width(net, 2) + 1.0
reach = {}
for net, (x0, x1) in spine.items():
    bands = [t for t in tracks if t[0] == net]
    reach[net] = [min(t[3] for t in bands), max(t[4] for t in bands)]
    for _, left, right, b0, b1 in bands:
        kit.rect(top, "Metal4", min(left, x0), b0, max(right, x1), b1)
        kit.via(top, "Via3", x0, b0, x1, b1)
for net, left, right, b0, b1 in tracks:
    if net not in spine:
        kit.rect(top, "Metal4", left, b0, right, b1)


def island(x0, y0, x1, y1):
    """A top plate's way down: TopMetal1 onto a Metal5 island, then to Metal4."""
    kit.rect(top, "TopMetal1", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    kit.via(top, "TopVia1", x0, y0, x1, y1)
    kit.via(top, "Via4", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)


# OUTPUT CAPACITORS
# Two 56.6 um units over the bias and clamp rows, whose wiring stays at Metal4 and below. The
# vss plate shields those rows and is tied to their vss tracks.
cout = kit.pcell("cmim", w="56.6u", l="56.6u")
cap_x, cap_y = 0.0, 0.0
for part in range(2):
    top.add(gdstk.Reference(cout, (cap_x + 0.6 + part * 59.0, cap_y + 0.6)))
plate = (cap_x, cap_y, cap_x + 59.0 + 57.8, cap_y + 57.8)
kit.rect(top, "Metal5", *plate)
kit.rect(top, "TopMetal1", cap_x + 0.6 + 28.3, cap_y + 25.6, cap_x + 0.6 + 59.0 + 28.3, cap_y + 31.6)
for net, left, right, b0, b1 in tracks:
    if net == "vss" and b1 < plate[3] - 1.0:
        edge = min(spine["vss"][0], plate[2])
        kit.via(top, "Via4", edge - 6.0, b0, edge - 1.0, b1)

# top plates to the out spine through an island left of the plate
out_island = (spine["out"][0] - 1.6, cap_y + 25.6, spine["out"][1] + 0.2, cap_y + 31.6)
island(*out_island)
kit.rect(top, "TopMetal1", out_island[0], cap_y + 25.6, cap_x + 0.6 + 28.3, cap_y + 31.6)
kit.via(top, "Via3", spine["out"][0], out_island[1] + 0.5, spine["out"][1], out_island[3] - 0.5)
reach["out"][0] = out_island[1] + 0.5

# FEEDBACK AND INPUT CAPACITORS
# Beside the pair row, left of the spines. CT's bottom plate and Cin's top plate are the input.
pair = rows["pair"]
cin_x1 = spine["out"][0] - 5.0
cin = kit.pcell("cmim", w="25.8u", l="25.8u")
cin_y = pair.y - 2.0
top.add(gdstk.Reference(cin, (cin_x1 - 26.4 + 0.6, cin_y + 0.6)))
ct = kit.pcell("cmim", w="18.3u", l="18.3u")
ct_y = cin_y + 27.0 + 2.0
top.add(gdstk.Reference(ct, (cin_x1 - 18.9 + 0.6, ct_y + 0.6)))

# Cin: vss plate from the pair row's tap, input plate across the out spine
kit.via(top, "Via3", X0 - 4.5, pair.y + 0.03, X0 - 2.5, pair.y + 0.97)
kit.rect(top, "Metal4", cin_x1 - 3.0, pair.y + 0.03, X0 - 2.5, pair.y + 0.97)
kit.via(top, "Via4", cin_x1 - 3.0, pair.y + 0.03, cin_x1 - 1.0, pair.y + 0.97)
cin_island = (cin_x1 + 2.5, cin_y + 10.0, cin_x1 + 4.5, cin_y + 13.0)
island(*cin_island)
kit.rect(top, "TopMetal1", cin_x1 - 13.0, cin_y + 10.0, cin_island[2], cin_y + 13.0)
kit.rect(top, "Metal4", cin_island[0], cin_y + 11.0, spine["in"][1], cin_y + 11.5)
kit.via(top, "Via3", spine["in"][0], cin_y + 11.0, spine["in"][1], cin_y + 11.5)

# CT: input plate and out plate
kit.rect(top, "Metal4", cin_x1 - 3.0, ct_y + 2.0, spine["in"][1], ct_y + 2.5)
kit.via(top, "Via4", cin_x1 - 3.0, ct_y + 2.0, cin_x1 - 1.0, ct_y + 2.5)
kit.via(top, "Via3", spine["in"][0], ct_y + 2.0, spine["in"][1], ct_y + 2.5)
ct_island = (cin_x1 + 2.5, ct_y + 8.0, cin_x1 + 4.5, ct_y + 11.0)
island(*ct_island)
kit.rect(top, "TopMetal1", cin_x1 - 9.0, ct_y + 8.0, ct_island[2], ct_y + 11.0)
kit.rect(top, "Metal4", ct_island[0], ct_y + 9.0, spine["out"][1], ct_y + 9.5)
kit.via(top, "Via3", spine["out"][0], ct_y + 9.0, spine["out"][1], ct_y + 9.5)
for net, low, high in (("in", cin_y + 11.0, ct_y + 2.5), ("out", ct_y + 9.0, ct_y + 9.5)):
    reach[net] = [min(reach[net][0], low), max(reach[net][1], high)]

# PORTS
for net, (x0, x1) in spine.items():
    y0, y1 = reach[net]
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    if net in ("in", "vref", "out", "ib", "vdd12", "vss"):
        kit.pin(top, "Metal3", net, x0, y0, x1, y0 + 2.0)

kit.write(top, kit.ROOT / "build" / "layout" / "tia_timing.gds")
bbox = top.bounding_box()
print(f"tia_timing {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
