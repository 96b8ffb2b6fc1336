import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("pedestal")

# PITCHES
X0 = 6.0             # first device of every row
DEVICE_GAP = 1.5
ROW_GAP = 4.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.8
WELL_GAP = 10.0      # from the last device of one NWell to the next well's tap
RESISTOR_GAP = 3.0   # from an NWell to the first resistor of its row
CAP_GAP = 3.0

# drop, track and spine widths (um), by net
RAIL = (1.5, 2.0, 3.0)
SIGNAL = (0.8, 1.0, 1.2)
RAILS = ("vss", "vdd33", "vdd12")
PORTS = ("vtrim", "vtrim_f", "out", "ib", "vdd33", "vdd12", "vss")


def widths(net):
    return RAIL if net in RAILS else SIGNAL


def shapes(cell, layer):
    found = {tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.polygons if (p.layer, p.datatype) == kit.LAYER[layer]}
    return sorted(found)


class Row:
    """Devices side by side over their tap strips, with one M4 track per net running over the row."""

    def __init__(self, y, kind, well="vss"):
        self.y = y
        self.kind = kind
        self.x = X0
        self.top = y
        self.drops = []          # (net, x0, x1, y0, y1, landing): M3 drop from M2 (or from M3 itself)
        self.device_y = y + 1.0 + TAP_TO_DEVICE
        self.oxide = []
        self.segments = [{"net": well, "x0": X0, "x1": X0, "boxes": []}]

    def well(self, net):
        """A new NWell on its own net, with its own tap."""
        self.x += WELL_GAP
        self.segments.append({"net": net, "x0": self.x, "x1": self.x, "boxes": []})

    def mos(self, drain, gate, source, w, l, ng=1):
        device = kit.pcell(self.kind, w=w, l=l, ng=str(ng))
        active = max(shapes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        width, height = active[2], active[3]
        x, y = self.x, self.device_y
        top.add(gdstk.Reference(device, (x, y)))

        count = max(1, int(width // 16))
        pattern = [("s", source), ("d", drain), ("g", gate)] * count
        used = sum(widths(net)[0] for _, net in pattern)
        footprint = max(width, used + DROP_SPACE * len(pattern))
        gap = (footprint - used) / len(pattern)

        # source and drain stripes; short devices take their sources below the active area
        middle = y + height / 2
        if height >= 4:
            stripe = {"s": (y, middle - 0.5), "d": (middle + 0.5, y + height - 0.6)}
        elif height >= 2:
            stripe = {"s": (y, middle - 0.15), "d": (middle + 0.15, y + height)}
        else:
            stripe = {"s": (y - 1.0, y - 0.4), "d": (y, y + height)}
        stripe["g"] = (y + height + 0.30, y + height + 0.66)
        for key in ("s", "d"):
            kit.rect(top, "Metal2", x, stripe[key][0], x + footprint, stripe[key][1])
        strips = [b for b in shapes(device, "Metal1") if b[3] - b[1] > height - 0.01]
        for index, box in enumerate(strips):
            center = x + (box[0] + box[2]) / 2
            y0, y1 = stripe["s" if index % 2 == 0 else "d"]
            if y0 < y:
                kit.rect(top, "Metal1", center - 0.08, y0, center + 0.08, y + 0.1)
            kit.via(top, "Via1", center - 0.145, y0, center + 0.145, y1)

        # gate bar
        fingers = [b for b in shapes(device, "GatPoly") if b[3] - b[1] > height]
        left, right = x + fingers[0][0], x + fingers[-1][2]
        kit.rect(top, "GatPoly", left, y + height + 0.18, right, y + height + 0.78)
        for box in fingers:
            center = x + (box[0] + box[2]) / 2
            kit.rect(top, "Cont", center - 0.08, y + height + 0.40, center + 0.08, y + height + 0.56)
        kit.via(top, "Via1", left, stripe["g"][0], right, stripe["g"][1])
        kit.rect(top, "Metal2", x, stripe["g"][0], x + footprint, stripe["g"][1])

        position = x + gap / 2
        for key, net in pattern:
            self.drops.append((net, position, position + widths(net)[0]) + stripe[key] + ("m2",))
            position += widths(net)[0] + gap

        self.oxide.append((x, y, x + width, y + height))
        self.segments[-1]["boxes"].append((x, y, x + width, y + height))
        self.top = max(self.top, y + height + 1.0)
        self.x = x + footprint + DEVICE_GAP
        self.segments[-1]["x1"] = self.x
        return device

    def dummy(self, rail, w, l):
        return self.mos(rail, rail, rail, w, l)

    def resistor(self, first, second, w, l, bends=0):
        """An rppd standing on the row; a straight one ends at both sides, a bent one (odd bends) at the bottom."""
        if self.kind.startswith("pmos") and self.segments[-1]["boxes"] and self.x == self.segments[-1]["x1"]:
            self.x += RESISTOR_GAP
        params = {"w": w, "l": l}
        if bends:
            params["b"] = str(bends)
        device = kit.pcell("rppd", **params)
        contacts = shapes(device, "Metal1")
        box = device.bounding_box()
        width = float(w.rstrip("u"))
        x, y = self.x - box[0][0], self.y + 3.5
        top.add(gdstk.Reference(device, (x, y)))

        if bends:
            # both ends face down
            ends = sorted(contacts)
            for net, end in zip((first, second), ends):
                center = x + (end[0] + end[2]) / 2
                half = widths(net)[0] / 2
                kit.via(top, "Via1", x + end[0], y - 1.5, x + end[2], y - 0.13)
                kit.rect(top, "Metal2", center - half, y - 3.0, center + half, y - 0.13)
                self.drops.append((net, center - half, center + half, y - 3.0, y - 1.6, "m2"))
            self.top = max(self.top, y + box[1][1] + 1.0)
            self.x = x + box[1][0] + 2.5
            return device

        length = float(l.rstrip("u"))
        pad = (y + length + 0.13, y + length + 1.5)
        kit.via(top, "Via1", x + 0.02, pad[0], x + width - 0.02, pad[1])
        over = min(width - 0.04, max(widths(first)[0], 0.8))
        start = x + (width - over) / 2
        if over < widths(first)[0]:
            kit.rect(top, "Metal2", x + width / 2 - widths(first)[0] / 2, pad[0], x + width / 2 + widths(first)[0] / 2, pad[1])
            start, over = x + width / 2 - widths(first)[0] / 2, widths(first)[0]
        self.drops.append((first, start, start + over) + pad + ("m2",))

        pad = (y - 1.5, y - 0.13)
        side = widths(second)[0]
        kit.via(top, "Via1", x + 0.02, pad[0], x + width - 0.02, pad[1])
        pad = (y - 3.0, y - 0.13)
        kit.rect(top, "Metal2", x + 0.02, pad[0], x + width + 1.0 + side, pad[1])
        self.drops.append((second, x + width + 0.8, x + width + 0.8 + side) + pad + ("m2",))

        self.top = max(self.top, y + length + 1.5)
        self.x = x + width + 1.0 + side + 2.0
        return device

    def caps(self, net, plate, size, columns, levels, lift):
        """A block of cmim units with abutted bottom plates and joined top plates; the bottom-left unit
        takes both plates down on M3 to the tracks."""
        x, y = self.x + 0.6, self.y + lift
        pitch = size + 2.0  # the larger units draw their top plate out to the MIM edge
        unit = kit.pcell("cmim", w=f"{size}u", l=f"{size}u")
        for column in range(columns):
            for level in range(levels):
                top.add(gdstk.Reference(unit, (x + column * pitch, y + level * pitch)))
        kit.rect(top, "Metal5", x - 0.6, y - 0.6, x + columns * pitch - 1.4, y + levels * pitch - 1.4)
        for column in range(1, columns):
            left = x + column * pitch - 4.0
            kit.rect(top, "TopMetal1", left, y + 5.0, left + 6.0, y + levels * pitch - 7.0)
        if columns == 1 and levels > 1:
            center = x + size / 2
            kit.rect(top, "TopMetal1", center - 2.6, y + size - 5.0, center + 2.6, y + (levels - 1) * pitch + 5.0)

        # bottom plate through a Metal5 tab
        bx = x + 4.0
        kit.rect(top, "Metal5", bx - 1.0, y - 4.0, bx + 1.0, y)
        kit.via(top, "Via4", bx - 1.0, y - 4.0, bx + 1.0, y - 2.0)
        kit.via(top, "Via3", bx - 1.0, y - 4.0, bx + 1.0, y - 2.0)
        self.drops.append((plate, bx - 1.0, bx + 1.0, y - 4.0, y - 2.0, "m3"))

        # top plate through a TopMetal1 tab onto a Metal5 island
        tx = x + size - 5.0
        kit.rect(top, "TopMetal1", tx - 1.0, y - 5.6, tx + 1.0, y + 2.0)
        kit.rect(top, "Metal5", tx - 1.0, y - 5.6, tx + 1.0, y - 2.6)
        kit.rect(top, "TopVia1", tx - 0.21, y - 3.71, tx + 0.21, y - 3.29)
        kit.via(top, "Via4", tx - 1.0, y - 5.6, tx + 1.0, y - 4.6)
        kit.via(top, "Via3", tx - 1.0, y - 5.6, tx + 1.0, y - 4.6)
        self.drops.append((net, tx - 1.0, tx + 1.0, y - 5.6, y - 4.6, "m3"))

        self.top = max(self.top, y + levels * pitch - 1.4)
        self.x = x + columns * pitch - 1.4 + CAP_GAP

    def finish(self, tracks, order=()):
        """Taps, oxide, wells and the row's tracks, bottom up in the given order; returns the next row's base."""
        pmos = self.kind.startswith("pmos")
        for segment in self.segments:
            if not segment["boxes"]:
                continue
            x0, x1 = segment["x0"], segment["x1"]
            tap = kit.pcell("ntap1" if pmos else "ptap1", w=f"{x1 - x0 + 5.0:.2f}u", l="1u")
            top.add(gdstk.Reference(tap, (x0 - 5.0, self.y)))
            self.drops.append((segment["net"], x0 - 4.5, x0 - 2.5, self.y + 0.03, self.y + 0.97, "m2"))
            kit.via(top, "Via1", x0 - 4.5, self.y + 0.03, x0 - 2.5, self.y + 0.97)
            if pmos:
                right = max(box[2] for box in segment["boxes"]) + 1.2
                upper = max(box[3] for box in segment["boxes"]) + 1.4
                kit.rect(top, "NWell", x0 - 6.0, self.y - 1.0, max(right, x1 + 0.3), upper)

        if self.oxide and self.kind.endswith("HV"):
            extra = 0.62
            x0 = min(box[0] for box in self.oxide) - extra
            x1 = max(box[2] for box in self.oxide) + extra
            y0 = min(box[1] for box in self.oxide) - extra
            y1 = max(box[3] for box in self.oxide) + 1.2
            kit.rect(top, "ThickGateOx", x0, y0, x1, y1)

        nets = []
        for net, *_ in self.drops:
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        level = self.y
        for net in nets:
            x0 = min(d[1] for d in self.drops if d[0] == net)
            x1 = max(d[2] for d in self.drops if d[0] == net)
            band = (level, level + widths(net)[1])
            tracks.append((net, x0, x1) + band + (self,))
            for _, left, right, y0, y1, landing in (d for d in self.drops if d[0] == net):
                if landing == "m2":
                    kit.via(top, "Via2", left, y0, right, y1)
                kit.rect(top, "Metal3", left, min(y0, band[0]), right, max(y1, band[1]))
                kit.via(top, "Via3", left, band[0], right, band[1])
            level = band[1] + TRACK_SPACE
        self.top = max(self.top, level)
        return self.top + ROW_GAP


tracks = []
y = 0.0

# TRIM BYPASS DIODES AND POWER-ON INVERTER
row = Row(y, "nmosHV")
row.mos("vtrim", "vtrim", "vtrim_f", "1u", "0.45u")
row.mos("vtrim_f", "vtrim_f", "vtrim", "1u", "0.45u")
row.mos("por33_n", "por33", "vss", "1u", "1u")
y = row.finish(tracks)

# The bypass switch gets a well of its own on vtrim, away from the vdd33 well of the inverter.
row = Row(y, "pmosHV", "vdd33")
row.mos("por33_n", "por33", "vdd33", "1u", "1u")
row.well("vtrim")
row.mos("vtrim_f", "por33_n", "vtrim", "10u", "0.45u")
y = row.finish(tracks)

# CONVEYOR AND COMPENSATION SINK
# The I0 sink between the two fingers of its 32-times copy, the bias diode beside them.
row = Row(y, "nmos")
row.dummy("vss", "6.4u", "2u")
row.mos("out", "gs", "vss", "6.4u", "2u")
row.mos("x", "ib", "vss", "0.4u", "2u")
row.mos("out", "gs", "vss", "6.4u", "2u")
row.dummy("vss", "6.4u", "2u")
row.mos("ib", "ib", "vss", "8u", "1u")
row.mos("ncg", "ib", "x", "20u", "1u", 2)
row.mos("x", "x", "vss", "0.5u", "2u")
y = row.finish(tracks)

# OUTPUT MIRROR
row = Row(y, "pmos", "vdd12")
row.dummy("vdd12", "8u", "2u")
row.mos("out", "gf", "vdd12", "8u", "2u")
row.mos("ncg", "ncg", "vdd12", "1u", "4u")
row.mos("out", "gf", "vdd12", "8u", "2u")
row.dummy("vdd12", "8u", "2u")
y = row.finish(tracks)

# RESISTORS
# Folded in 32 (1 MOhm) and 64 (2 MOhm) segments, both ends at the bottom.
resistor_base = y
row = Row(y, "res")
row.resistor("por33", "vss", "0.5u", "59.285u", bends=63)
row.resistor("vtrim", "vtrim_f", "0.5u", "59.295u", bends=31)
row.resistor("ncg", "gf", "0.5u", "59.295u", bends=31)
row.resistor("ib", "gs", "0.5u", "59.295u", bends=31)
y = row.finish(tracks)

# CAPACITORS
# The low-pass block lies over the rows, whose wiring stays at Metal4 and below, and its vss bottom
# plate shields them. The other units keep their plates off the rows, with the replica pair right
# above the low-pass block. The replica's track to x is the shortest and lies between vss and
# vtrim_f; the power-on nodes keep to the far side.
LOW_PASS = 70.5
LOW_PASS_PITCH = LOW_PASS + 2.0
LIFT = 24.0
block = (1.0, 0.6)
block_top = block[1] + 2 * LOW_PASS_PITCH - 1.4
row = Row(max(y, block_top + 8.0 - LIFT), "cap")
row.caps("x", "vtrim_f", 57.7, 1, 2, LIFT)
row.caps("vdd33", "por33", 57.7, 1, 2, LIFT)
row.caps("gf", "vdd12", 26, 1, 1, LIFT)
row.caps("gs", "vss", 26, 1, 1, LIFT)
row.finish(tracks, ("gf", "vdd12", "gs", "vss", "x", "vtrim_f", "vdd33", "por33"))

# SPINES
# Vertical M3 left of the rows, from the rows outwards. The conveyor node and the filtered gates sit
# between rails or their own neighbours, away from the power-on nodes and the trim.
order = ["vtrim", "vtrim_f", "x", "vss", "por33", "por33_n", "vdd33", "ib", "ncg", "gs", "vdd12", "gf", "out"]
spine = {}
x = -1.0
for net in order:
    spine[net] = (x - widths(net)[2], x)
    x -= widths(net)[2] + 1.0
height = max(t[4] for t in tracks)

for net in order:
    bands = [t for t in tracks if t[0] == net]
    x0, x1 = spine[net]
    y0 = min(t[3] for t in bands)
    y1 = max(t[4] for t in bands)
    if net in PORTS:
        y1 = height
        kit.pin(top, "Metal3", net, x0, y1 - 2.0, x1, y1)
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    for _, _, right, b0, b1, _ in bands:
        kit.rect(top, "Metal4", x0, b0, right, b1)
        kit.via(top, "Via3", x0, b0, x1, b1)

for net, left, right, b0, b1, _ in tracks:
    if net not in spine:
        kit.rect(top, "Metal4", left, b0, right, b1)

# LOW-PASS BLOCK
# Both plates reach their spines through straps across the resistor row's upper part, where no track runs.
bx, by = block
unit = kit.pcell("cmim", w=f"{LOW_PASS}u", l=f"{LOW_PASS}u")
for column in range(2):
    for level in range(2):
        top.add(gdstk.Reference(unit, (bx + column * LOW_PASS_PITCH, by + level * LOW_PASS_PITCH)))
kit.rect(top, "Metal5", bx - 0.6, by - 0.6, bx + 2 * LOW_PASS_PITCH - 1.4, block_top)
kit.rect(top, "TopMetal1", bx + LOW_PASS_PITCH - 4.0, by + 5.0, bx + LOW_PASS_PITCH + 2.0, by + 2 * LOW_PASS_PITCH - 7.0)

strap = resistor_base + 30.0
assert any(by + level * LOW_PASS_PITCH + 2.0 < strap < by + level * LOW_PASS_PITCH + LOW_PASS - 5.0 for level in range(2))
x0, x1 = spine["vtrim_f"]
kit.rect(top, "TopMetal1", x0 - 0.8, strap, bx + 5.0, strap + 3.0)
kit.rect(top, "Metal5", x0 - 0.8, strap, x1 + 0.8, strap + 3.0)
kit.rect(top, "TopVia1", (x0 + x1) / 2 - 0.21, strap + 1.9, (x0 + x1) / 2 + 0.21, strap + 2.32)
kit.via(top, "Via4", x0, strap, x1, strap + 1.2)
kit.via(top, "Via3", x0, strap, x1, strap + 1.2)

strap += 15.0
x0, x1 = spine["vss"]
kit.rect(top, "Metal5", x0, strap, bx, strap + 3.0)
kit.via(top, "Via4", x0, strap, x1, strap + 3.0)
kit.via(top, "Via3", x0, strap, x1, strap + 3.0)

kit.write(top, kit.ROOT / "build" / "layout" / "pedestal.gds")
bbox = top.bounding_box()
print(f"pedestal {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
