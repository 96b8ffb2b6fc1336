import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("comparator_e")

# PITCHES
X0 = 6.0             # first device of every row
DEVICE_GAP = 1.5
ROW_GAP = 4.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.8

# drop, track and spine widths (um), by net
WIDTH = {"vss": (1.5, 1.5, 2.0), "vdd12": (1.5, 1.5, 2.0), "tail": (1.0, 1.0, 1.0)}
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

# LOADS AND GAIN STAGE
# Diode, cross-coupled and copy devices mirrored about the row centre; the output buffer's NMOS
# at the far end
row = Row(0.0, "vss")
row.mos("ib", "ib", "vss", "2u", "1u", 1)
row.mos("pb", "ib", "vss", "2u", "1u", 1)
row.skip(2.0)
row.mos("vss", "vss", "vss", "4u", "2u", 1)
row.mos("d1", "d1", "vss", "4u", "2u", 1)
row.mos("d1", "d2", "vss", "2u", "2u", 1)
row.mos("n7", "d1", "vss", "4u", "2u", 1)
row.mos("o2", "d2", "vss", "4u", "2u", 1)
row.mos("d2", "d1", "vss", "2u", "2u", 1)
row.mos("d2", "d2", "vss", "4u", "2u", 1)
row.mos("vss", "vss", "vss", "4u", "2u", 1)
row.skip(8.0)
row.mos("o3", "o2", "vss", "1.5u", "0.13u", 1)
row.mos("o4", "o3", "vss", "0.5u", "0.13u", 1)
row.mos("out", "o4", "vss", "1u", "0.13u", 1)
y = row.finish(tracks, order=("d1", "vss", "d2", "ib", "pb", "n7", "o2", "o3", "o4", "out"))

# PREAMPLIFIER PAIR
# two rows, ABBAABBA over BAABBAAB, between dummies
for pattern in ("abbaabba", "baabbaab"):
    row = Row(y + 1.5, "vdd12", pmos=True)
    row.mos("vdd12", "vdd12", "vdd12", "8u", "1u", 2)
    for side in pattern:
        drain, gate = ("d1", "inp") if side == "a" else ("d2", "inn")
        row.mos(drain, gate, "tail", "8u", "1u", 2)
    row.mos("vdd12", "vdd12", "vdd12", "8u", "1u", 2)
    y = row.finish(tracks, order=("tail", "inp", "d1", "vdd12", "d2", "inn"))

# BIAS, HYSTERESIS AND MIRROR
# The switches flank the mirror pair, each on its own side; the output buffer's PMOS at the far end.
row = Row(y + 1.5, "vdd12", pmos=True)
row.mos("pb", "pb", "vdd12", "2u", "1u", 1)
row.mos("tail", "pb", "vdd12", "20u", "1u", 4)
row.mos("hyst", "pb", "vdd12", "0.3u", "5u", 1)
row.skip(2.0)
row.mos("d1", "o3", "hyst", "1u", "0.13u", 1)
row.mos("vdd12", "vdd12", "vdd12", "4u", "1u", 1)
for side in "abba":
    drain = "n7" if side == "a" else "o2"
    row.mos(drain, "n7", "vdd12", "4u", "1u", 1)
row.mos("vdd12", "vdd12", "vdd12", "4u", "1u", 1)
row.mos("d2", "o4", "hyst", "1u", "0.13u", 1)
row.skip(8.0)
row.mos("o3", "o2", "vdd12", "0.5u", "0.13u", 1)
row.mos("o4", "o3", "vdd12", "1u", "0.13u", 1)
row.mos("out", "o4", "vdd12", "2u", "0.13u", 1)
height = row.finish(tracks, order=("d1", "vdd12", "d2", "pb", "tail", "hyst", "n7", "o2", "o3", "o4", "out")) - ROW_GAP

# SPINES
rows_end = max(t[2] for t in tracks) + 3.0
order = ["inp", "inn", "tail", "d1", "vdd12", "d2", "n7", "o2", "o3", "o4", "out", "pb", "ib", "vss"]
spine = {}
x = rows_end
for net in order:
    spine[net] = (x, x + width(net, 2))
    x += width(net, 2) + 1.0

PORTS = ("inp", "inn", "out", "ib", "vdd12", "vss")
for net, (x0, x1) in spine.items():
    bands = [t for t in tracks if t[0] == net]
    y0 = min(t[3] for t in bands)
    y1 = max(t[4] for t in bands)
    if net in PORTS:
        y1 = max(y1, y0 + 2.0)
        kit.pin(top, "Metal3", net, x0, y1 - 2.0, x1, y1)
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    for _, left, right, b0, b1 in bands:
        kit.rect(top, "Metal4", left, b0, x1, b1)
        kit.via(top, "Via3", x0, b0, x1, b1)
for net, left, right, b0, b1 in tracks:
    if net not in spine:
        kit.rect(top, "Metal4", left, b0, right, b1)

kit.write(top, kit.ROOT / "build" / "layout" / "comparator_e.gds")
bbox = top.bounding_box()
print(f"comparator_e {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
