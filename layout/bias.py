import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("bias")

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
PORTS = ("ibias_hv", "ibias_lv", "vbp", "vbpc", "vac", "ib_mirhv", "ib_tt", "ib_te", "ib_ct", "ib_ce",
         "ib_rs", "ib_pd", "vdd33", "vdd12", "vss")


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

    def cap(self, net, plate, size, lift):
        """A cmim standing lift above the row base; both plates come down on M3 to the tracks."""
        x, y = self.x + 0.6, self.y + lift
        top.add(gdstk.Reference(kit.pcell("cmim", w=f"{size}u", l=f"{size}u"), (x, y)))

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

        self.top = max(self.top, y + size + 0.6)
        self.x = x + size + 0.6 + CAP_GAP

    def finish(self, tracks):
        """Taps, oxide, wells and the row's tracks; returns the next row's base."""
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

# HV REFERENCE AND SINKS
# The two fingers of the reference and of the vbp sink straddle the vbpc sink, and their cascodes
# sit in the same order in the row above.
row = Row(y, "nmosHV")
row.dummy("vss", "10u", "1u")
row.mos("ref_hv", "ref_hv", "vss", "10u", "1u")
row.mos("bp_sink", "ref_hv", "vss", "12u", "1u")
row.mos("bpc_sink", "ref_hv", "vss", "6u", "1u")
row.mos("bp_sink", "ref_hv", "vss", "12u", "1u")
row.mos("ref_hv", "ref_hv", "vss", "10u", "1u")
row.dummy("vss", "10u", "1u")
y = row.finish(tracks)

row = Row(y, "nmosHV")
row.dummy("vss", "10u", "1u")
row.mos("ibias_hv", "ibias_hv", "ref_hv", "10u", "1u")
row.mos("vbp", "ibias_hv", "bp_sink", "12u", "1u")
row.mos("vbpc", "ibias_hv", "bpc_sink", "6u", "1u")
row.mos("vbp", "ibias_hv", "bp_sink", "12u", "1u")
row.mos("ibias_hv", "ibias_hv", "ref_hv", "10u", "1u")
row.dummy("vss", "10u", "1u")
y = row.finish(tracks)

# LV REFERENCE
row = Row(y, "nmos")
row.dummy("vss", "4u", "4u")
for drain, gate, source in (("ibias_lv", "ibias_lv", "ref_lv_deg"), ("vbp_lv", "ibias_lv", "snk_lv_deg"),
                            ("vbp_lv", "ibias_lv", "snk_lv_deg"), ("ibias_lv", "ibias_lv", "ref_lv_deg")):
    row.mos(drain, gate, source, "4u", "4u")
row.dummy("vss", "4u", "4u")
row.x += 2.0
row.resistor("ref_lv_deg", "vss", "0.5u", "19.2u")
row.resistor("snk_lv_deg", "vss", "0.5u", "19.2u")
y = row.finish(tracks)

# LV MIRROR
# Two fingers of each copy, mirrored about the diode at the centre; the degeneration in the same order.
COPIES = ["ib_tt", "ib_te", "ib_ct", "ib_ce", "ib_rs", "ib_pd"]
row = Row(y, "pmos", "vdd12")
row.dummy("vdd12", "10u", "2u")
for net in COPIES + ["vbp_lv", "vbp_lv"] + COPIES[::-1]:
    source = "diode_lv_deg" if net == "vbp_lv" else f"{net}_deg"
    row.mos(net, "vbp_lv", source, "10u", "2u")
row.dummy("vdd12", "10u", "2u")
for net in ["ib_tt", "ib_ct", "ib_rs", "diode_lv", "ib_pd", "ib_ce", "ib_te"]:
    row.resistor("vdd12", f"{net}_deg", "0.5u", "14.4u")
y = row.finish(tracks)

# HV PMOS REPLICAS
# Unit replicas of the rgc sources and cascodes on vdd33; the vac replica and follower each in a
# well on its own source. The two long resistors are folded to the row height.
row = Row(y, "pmosHV", "vdd33")
row.mos("bp_mid", "vbp", "bp_deg", "80u", "1u", 8)
row.mos("vbp", "vbpc", "bp_mid", "80u", "0.6u", 8)
row.mos("vbpc", "vbpc", "bpc_mid", "20u", "0.6u", 2)
row.mos("mhv_mid", "vbp", "mhv_deg", "33.3u", "1u", 3)
row.mos("ib_mirhv", "vbpc", "mhv_mid", "33.3u", "0.6u", 3)
row.mos("vref_mid", "vbp", "vref_deg", "40u", "1u", 4)
row.mos("vac_ref", "vbpc", "vref_mid", "40u", "0.6u", 4)
row.mos("vpull_mid", "vbp", "vpull_deg", "50u", "1u", 5)
row.mos("vac", "vbpc", "vpull_mid", "50u", "0.6u", 5)
row.well("vac_ref")
row.mos("vac_gate", "vac_gate", "vac_ref", "20u", "1u", 2)
row.well("vac")
row.mos("vss", "vac_gate", "vac", "25u", "1u", 5)
row.resistor("vdd33", "bp_deg", "1u", "16u")
row.resistor("vdd33", "bpc_mid", "0.5u", "21.83u", bends=3)
row.resistor("vdd33", "mhv_deg", "0.5u", "19.2u")
row.resistor("vdd33", "vref_deg", "0.5u", "16u")
row.resistor("vac_gate", "vss", "0.5u", "19.365u", bends=7)
row.resistor("vdd33", "vpull_deg", "0.5u", "12.8u")
y = row.finish(tracks)

# CAPACITORS
# Every bottom plate is on vss.
row = Row(y, "cap")
LIFT = 14.0
for net, size in (("ibias_hv", 26), ("ibias_lv", 26), ("vac", 40), ("vac_gate", 20)):
    row.cap(net, "vss", size, LIFT)
height = row.finish(tracks)
height = max(height - ROW_GAP, row.top)

# SPINES
# every net met in more than one row, and every port, gets a vertical M3 spine right of the rows
rows_of = {}
for net, *_, owner in tracks:
    rows_of.setdefault(net, set()).add(id(owner))
order = [net for net in dict.fromkeys(t[0] for t in tracks) if (len(rows_of[net]) > 1 or net in PORTS) and net not in RAILS]
order += [net for net in RAILS if net in rows_of]
rows_end = max(t[2] for t in tracks) + 4.0
spine = {}
x = rows_end
for net in order:
    spine[net] = (x, x + widths(net)[2])
    x += widths(net)[2] + 1.0
spines_end = x

for net in order:
    bands = [t for t in tracks if t[0] == net]
    x0, x1 = spine[net]
    y0 = min(t[3] for t in bands)
    y1 = max(t[4] for t in bands)
    if net in PORTS:
        y1 = height
        kit.pin(top, "Metal3", net, x0, y1 - 2.0, x1, y1)
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    for _, left, _, b0, b1, _ in bands:
        kit.rect(top, "Metal4", left, b0, x1, b1)
        kit.via(top, "Via3", x0, b0, x1, b1)

for net, left, right, b0, b1, _ in tracks:
    if net not in spine:
        kit.rect(top, "Metal4", left, b0, right, b1)

kit.write(top, kit.ROOT / "build" / "layout" / "bias.gds")
bbox = top.bounding_box()
print(f"bias {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
