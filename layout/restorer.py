import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("restorer")

# PITCHES
X0 = 6.0
DEVICE_GAP = 1.2
ROW_GAP = 3.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.6
SPINE_SPACE = 1.0
LEG = 48.0  # target leg of a bent resistor (um)

# drop, track and spine widths (um)
HEAVY = {"vss": (1.6, 2.0, 3.0), "vdd12": (1.6, 2.0, 3.0)}
SIGNAL = (0.6, 0.8, 1.0)


def widths(net):
    return HEAVY.get(net, SIGNAL)


def shapes(cell, layer):
    """Bounding boxes of one layer, duplicates dropped, left to right."""
    boxes = {tuple(round(v, 4) for point in p.bounding_box() for v in point)
             for p in cell.polygons if (p.layer, p.datatype) == kit.LAYER[layer]}
    return sorted(boxes)


def rppd(w, length):
    """An rppd of the schematic's length, bent into an even number of legs once it is longer than one leg.

    The kit's model takes a bend as 2 w / 1.85 + ps of straight body and its LVS deck as 2 w + ps,
    so the legs are cut halfway between the two and both stay well within 1% of the schematic.
    """
    legs = 1 if length <= LEG * 1.1 else 2 * round(length / LEG / 2 + 0.499)
    if legs == 1:
        return kit.pcell("rppd", w=f"{w}u", l=f"{length}u")
    bends = legs - 1
    leg = round((length - (w + w / 1.85 + 0.18) * bends) / legs / 0.005) * 0.005
    model = legs * leg + (2 * w / 1.85 + 0.18) * bends
    deck = legs * leg + (2 * w + 0.18) * bends
    assert abs(model / length - 1) < 0.008 and abs(deck / length - 1) < 0.008, (w, length, model, deck)
    return kit.pcell("rppd", w=f"{w}u", l=f"{leg:.3f}u", b=str(bends))


class Row:
    """Devices side by side over one tap strip, with one Metal4 track per net over the row."""

    def __init__(self, y, well, x=X0):
        self.y = y
        self.well = well
        self.x = x
        self.top = y
        self.drops = []          # (net, x0, x1, y0, y1): Metal3 drop landing on Metal2 over y0..y1
        self.device_y = y + 1.0 + TAP_TO_DEVICE
        self.devices = []        # active boxes of the transistors, for tap and well

    def mos(self, drain, gate, source, w, l, ng=1, strapped=False):
        """One device; a strapped one gets no source drop, its source stripe being joined on Metal2,
        and its drain stripe only reaches from its drain strips to the drain's drop."""
        device = kit.pcell("pmos" if self.well == "vdd12" else "nmos", w=w, l=l, ng=str(ng))
        active = max(shapes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        width, height = active[2], active[3]
        x, y = self.x, self.device_y
        top.add(gdstk.Reference(device, (x, y)))
        fingers = [b for b in shapes(device, "GatPoly") if b[3] - b[1] > height]
        finger_top = max(b[3] for b in fingers)
        narrow = height < 0.9

        # A narrow device has its source and drain contacts at the two ends of one long finger, so
        # its stripes share one band and the gate drop goes between them.
        pattern = [("s", source), ("g", gate), ("d", drain)] if narrow else [("s", source), ("d", drain), ("g", gate)]
        used = sum(widths(net)[0] for _, net in pattern)
        footprint = max(width, used + DROP_SPACE * len(pattern))
        gap = (footprint - used) / len(pattern)

        gate_band = (y + finger_top + 0.12, y + finger_top + 0.48)
        if narrow:
            ends = shapes(device, "Metal1")
            band = (y - 0.05, y + 0.295)
            stripe = {"s": band, "d": band, "g": gate_band}
            contacts = []
            for box in (ends[0], ends[-1]):
                center = x + (box[0] + box[2]) / 2
                kit.via(top, "Via1", center - 0.145, band[0], center + 0.145, band[1])
                contacts.append(center)
        else:
            # Source strips on the lower stripe, drain strips on the upper one. Tall devices get wide
            # gaps between the stripes, to keep the drain coupling down.
            middle = y + height / 2
            split, inset = (0.5, 0.6) if height >= 4 else (0.15, 0.0)
            stripe = {"s": (y, middle - split), "d": (middle + split, y + height - inset), "g": gate_band}
            for key in ("s", "d") if not strapped else ("s",):
                kit.rect(top, "Metal2", x, stripe[key][0], x + footprint, stripe[key][1])
            strips = [b for b in shapes(device, "Metal1") if b[3] - b[1] > height - 0.01]
            drain_ends = []
            for index, box in enumerate(strips):
                center = x + (box[0] + box[2]) / 2
                y0, y1 = stripe["s" if index % 2 == 0 else "d"]
                kit.via(top, "Via1", center - 0.145, y0, center + 0.145, y1)
                if index % 2:
                    drain_ends += [center - 0.145, center + 0.145]

        # gate bar over the finger ends
        left, right = x + fingers[0][0], x + fingers[-1][2]
        kit.rect(top, "GatPoly", left, y + finger_top, right, y + finger_top + 0.6)
        for box in fingers:
            center = x + (box[0] + box[2]) / 2
            kit.rect(top, "Cont", center - 0.08, y + finger_top + 0.22, center + 0.08, y + finger_top + 0.38)
        kit.via(top, "Via1", left, gate_band[0], right, gate_band[1])
        kit.rect(top, "Metal2", x, gate_band[0], x + footprint, gate_band[1])

        # A narrow device's band reaches from each end contact only to that terminal's drop.
        position = x + gap / 2
        for key, net in pattern:
            if not (strapped and key == "s"):
                self.drops.append((net, position, position + widths(net)[0]) + stripe[key])
            if strapped and key == "d":
                ends = drain_ends + [position, position + widths(net)[0]]
                kit.rect(top, "Metal2", min(ends), stripe["d"][0], max(ends), stripe["d"][1])
            if narrow and key in "sd":
                contact = contacts[0] if key == "s" else contacts[1]
                ends = [contact - 0.145, contact + 0.145, position, position + widths(net)[0]]
                kit.rect(top, "Metal2", min(ends), band[0], max(ends), band[1])
            position += widths(net)[0] + gap
        self.source_stripe = (x, x + footprint) + stripe["s"]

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

    def finish(self, tracks, first=(), last=()):
        """Tap strip and well under the transistors and the row's tracks; returns the next row's base.

        Tracks stack up from the row's base in order of first use, except the nets named in first and
        last, which go to the bottom and the top.
        """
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
        nets = [n for n in first if n in nets] + [n for n in nets if n not in first and n not in last] \
            + [n for n in last if n in nets]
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

# BIAS ROW
# copies of ib and the tail mirror with dummies, and their resistors
row = Row(y, "vss")
row.mos("ib", "ib", "nb", "8u", "1u")
row.mos("pg", "ib", "np", "8u", "1u")
row.mos("pf", "ib", "nfref", "3.2u", "1u")
row.mos("ncb", "ncb", "vss", "1u", "0.5u")
row.mos("kg", "kg", "skd", "4u", "2u")
row.dummy("4u", "4u")
row.mos("td", "td", "vss", "4u", "4u")
row.mos("tail1", "td", "vss", "4u", "4u")
row.dummy("4u", "4u")
row.skip(3.0)
row.resistor(rppd(0.5, 4.8), "nb", "vss")
row.resistor(rppd(0.5, 4.8), "np", "vss")
row.resistor(rppd(0.5, 12), "nfref", "vss")
row.resistor(rppd(0.5, 104), "skd", "vss")
row.resistor(rppd(0.5, 23.1), "sk", "vss")
y = row.finish(tracks)

# PREAMPLIFIER PAIR
# XMa and XMb in two halves each, common centroid between dummies, with their input resistors
row = Row(y, "vss")
row.dummy("10u", "8u")
for side in "abba":
    drain, gate = ("fa", "ina") if side == "a" else ("fb", "inb")
    row.mos(drain, gate, "tail1", "20u", "8u", 2)
row.dummy("10u", "8u")
row.skip(3.0)
row.resistor(rppd(0.5, 38.4), "tout", "ina")
row.resistor(rppd(0.5, 38.4), "vref", "inb")
# vss runs between tout and vref, so the timing output stays off the reference
y = row.finish(tracks, first=("tout", "vss", "vref"))

# INTEGRATOR
# The tail devices, XMc and XMd common centroid, the cascodes side by side, then the load strings a
# and b side by side. The pair runs at 4.5 nA a side, so tail2, dc and dd must stay a few
# micrometres long: each femtofarad there is charged through one side of the pair whenever a large
# event steers it, and the integrator keeps that charge as a baseline step.
row = Row(y, "vss")
row.mos("nt2", "ib", "vss", "0.15u", "40u")
row.mos("nfast", "ib", "vss", "1.5u", "2.5u")
row.mos("tail2", "ib", "nt2", "0.15u", "40u")
row.mos("tail2", "por", "nfast", "1u", "0.5u")
row.dummy("2u", "16u")
stripes = []
for side in "cddc":
    drain, gate = ("dc", "ta") if side == "c" else ("dd", "tb")
    row.mos(drain, gate, "tail2", "2u", "16u", strapped=True)
    stripes.append(row.source_stripe)
# the pair's sources joined on Metal2 across the gaps, so tail2 has one short drop and track to its sinks
kit.rect(top, "Metal2", stripes[0][0], stripes[0][2], stripes[-1][1], stripes[0][3])
row.drops.append(("tail2", stripes[0][0] + 0.2, stripes[0][0] + 0.2 + widths("tail2")[0]) + stripes[0][2:])
row.dummy("2u", "16u")
row.dummy("4u", "4u")
row.mos("nc", "ca", "dc", "4u", "4u")
row.mos("vc", "cb", "dd", "4u", "4u")
row.dummy("4u", "4u")
row.skip(3.0)
for first, second, length in (("fa", "ca", 146), ("fb", "cb", 146), ("ca", "ta", 292), ("cb", "tb", 292),
                              ("ta", "vss", 582.7), ("tb", "vss", 582.7)):
    row.resistor(rppd(0.5, length), first, second)
# each drain track between its own gate and the other drain, the power-on gate away from both
y = row.finish(tracks, first=("por", "nfast", "nt2", "ib", "vss", "tail2", "ta", "dc", "dd", "tb"))

# FOLD SOURCES
# XMfa and XMfb side by side between dummies, then the fold gate line and the tail copy, with
# the matched source resistors, and the cascode-gate and power-on resistors in the space left of
# the integrator's load strings
row = Row(y, "vdd12")
row.dummy("16u", "8u")
row.mos("fa", "pf", "sfa", "16u", "8u")
row.mos("fb", "pf", "sfb", "16u", "8u")
row.dummy("16u", "8u")
row.mos("pf", "pf", "sfd", "16u", "8u")
row.mos("td", "pf", "stp", "20u", "8u", 2)
row.skip(3.0)
row.resistor(rppd(1, 96), "vdd12", "sfa")
row.resistor(rppd(1, 96), "vdd12", "sfb")
row.resistor(rppd(1, 96), "vdd12", "sfd")
row.resistor(rppd(1, 76.8), "vdd12", "stp")
row.resistor(rppd(0.5, 529), "vcr", "ncb")
row.resistor(rppd(0.5, 1920), "por", "vss")
y = row.finish(tracks)

# PMOS GATE LINE AND MIRROR LOAD
row = Row(y, "vdd12")
row.mos("pg", "pg", "spg", "10u", "2u")
row.mos("kg", "pg", "skp", "5u", "2u")
row.mos("vcr", "pg", "scb", "2u", "2u")
row.dummy("4u", "8u")
row.mos("nc", "nc", "vdd12", "4u", "8u")
row.mos("vc", "nc", "vdd12", "4u", "8u")
row.dummy("4u", "8u")
row.skip(3.0)
row.resistor(rppd(0.5, 19.2), "vdd12", "spg")
row.resistor(rppd(0.5, 38.4), "vdd12", "skp")
row.resistor(rppd(0.5, 96), "vdd12", "scb")
row.resistor(rppd(2, 26.9), "vdd12", "ss")
row.resistor(rppd(0.5, 384), "kg", "kf")
y = row.finish(tracks)

# OUTPUT
# The source and the cascoded sink sit in two short rows at the right, above the gate line's tracks
# and beside its resistors, tin on the facing tracks, so the timing input's wiring stays a few
# micrometres long.
right = max(t[2] for t in tracks)
y = max(t[4] for t in tracks) + ROW_GAP
row = Row(y, "vdd12", right - 24.0)
row.mos("tin", "vc", "ss", "120u", "1u", 12)
y = row.finish(tracks, last=("tin",))
row = Row(y, "vss", right - 22.0)
row.mos("nk", "kf", "sk", "18u", "2u", 2)
row.mos("tin", "vcr", "nk", "10u", "0.5u", 2)
row.finish(tracks, first=("tin",))

# SPINES
# Metal3 verticals right of the rows; tin nearest the rows, the capacitor nets at the far side,
# where few tracks cross them and their plates come down.
PORTS = ("tin", "tout", "vref", "ib", "vdd12", "vss")
CAP_NETS = ("vss", "vdd12", "por", "kf", "vc")
rows_end = max(t[2] for t in tracks) + 2.0
order = ["tin"]
for net, *_ in tracks:
    shared = sum(t[0] == net for t in tracks) > 1 or net in PORTS
    if shared and net not in order and net not in CAP_NETS:
        order.append(net)
order += CAP_NETS
spine = {}
x = rows_end
for net in order:
    spine[net] = (x, x + widths(net)[2])
    x += widths(net)[2] + SPINE_SPACE
spines_end = x

extent = {}
for net in order:
    bands = [t for t in tracks if t[0] == net]
    extent[net] = [min(t[3] for t in bands), max(t[4] for t in bands)]
    for _, left, _, b0, b1 in bands:
        kit.rect(top, "Metal4", left, b0, spine[net][1], b1)
        kit.via(top, "Via3", spine[net][0], b0, spine[net][1], b1)

# nets that stay inside one row
for net, left, right, b0, b1 in tracks:
    if net not in spine:
        kit.rect(top, "Metal4", left, b0, right, b1)

# CAPACITORS
# Three shelves over the rows, whose wiring stays at Metal4 and below: the integrator units, the
# power-on units that go up with the supply, then XCpor and XCkf. Every unit has its bottom plate on
# vdd12 or vss, so the plates that face the rows are quiet. The first two shelves share one vdd12
# plate and the third has a vss plate. Top plates are joined on TopMetal1.
INT, POR, KF = 66.4, 57.7, 73.0
GAP = 2.0
LEFT = 0.6
int_y = 0.6
por_y = int_y + INT + GAP
last_y = por_y + POR + GAP
int_x = [LEFT + k * (INT + GAP) for k in range(3)]
por_x = [LEFT + k * (POR + GAP) for k in range(3)]
kf_x = LEFT + POR + GAP
for x0 in int_x:
    top.add(gdstk.Reference(kit.pcell("cmim", w=f"{INT}u", l=f"{INT}u"), (x0, int_y)))
for x0 in por_x:
    top.add(gdstk.Reference(kit.pcell("cmim", w=f"{POR}u", l=f"{POR}u"), (x0, por_y)))
top.add(gdstk.Reference(kit.pcell("cmim", w=f"{POR}u", l=f"{POR}u"), (LEFT, last_y)))
top.add(gdstk.Reference(kit.pcell("cmim", w=f"{KF}u", l=f"{KF}u"), (kf_x, last_y)))

# bottom plates
int_end = int_x[-1] + INT + 0.6
por_end = por_x[-1] + POR + 0.6
kf_end = kf_x + KF + 0.6
kit.rect(top, "Metal5", LEFT - 0.6, int_y - 0.6, int_end, int_y + INT + 0.6)
kit.rect(top, "Metal5", LEFT - 0.6, int_y + INT, por_end, por_y + POR + 0.6)
kit.rect(top, "Metal5", LEFT - 0.6, last_y - 0.6, kf_end, last_y + KF + 0.6)

# top plates: bars across the gaps of each shelf, and one up into XCpor
for x0 in int_x[1:]:
    kit.rect(top, "TopMetal1", x0 - 4.0, int_y + 5.0, x0 + 2.0, int_y + INT - 5.0)
for x0 in por_x[1:]:
    kit.rect(top, "TopMetal1", x0 - 4.0, por_y + 5.0, x0 + 2.0, por_y + POR - 5.0)
kit.rect(top, "TopMetal1", LEFT + POR / 2 - 3.0, por_y + POR - 5.0, LEFT + POR / 2 + 3.0, last_y + 5.0)

# DROPS TO THE SPINES
# Each plate reaches its spine through a tab at the right edge of its shelf, across the spine field,
# and comes down where no other net's Metal4 track crosses the spine. A top plate lands on a Metal5
# island over its spine.
BAND = 3.0
taken = [(t[0], t[1], spine[t[0]][1] if t[0] in spine else t[2], t[3], t[4]) for t in tracks]


def landing(net, low, high):
    x0, x1 = spine[net]
    for step in range(int((high - low - BAND) / 0.1) + 1):
        y0 = low + 0.1 * step
        y1 = y0 + BAND
        if all(t[4] + TRACK_SPACE <= y0 or t[3] >= y1 + TRACK_SPACE or t[2] < x0 or t[1] > x1
               for t in taken if t[0] != net):
            taken.append((net, x0, x1, y0, y1))
            kit.via(top, "Via3", x0, y0, x1, y1)
            kit.via(top, "Via4", x0, y0, x1, y1)
            extent[net] = [min(extent[net][0], y0), max(extent[net][1], y1)]
            return y0, y1
    raise SystemExit(f"no free band for {net} between {low} and {high}")


def bottom_plate(net, plate_end, low, high):
    y0, y1 = landing(net, low, high)
    kit.rect(top, "Metal5", plate_end - 1.0, y0, spine[net][1], y1)


def top_plate(net, plate_end, low, high):
    y0, y1 = landing(net, low, high)
    x0, x1 = spine[net]
    island = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    kit.rect(top, "Metal5", *island)
    kit.via(top, "TopVia1", *island)
    kit.rect(top, "TopMetal1", plate_end - 2.0, island[1] - 0.5, island[2] + 0.5, island[3] + 0.5)


bottom_plate("vdd12", int_end, int_y + 4.0, int_y + INT / 2)
top_plate("vc", int_end - 0.6, int_y + INT / 2 + 2.0, int_y + INT - 4.0)
top_plate("por", por_end - 0.6, por_y + 4.0, por_y + POR - 4.0)
top_plate("kf", kf_end - 0.6, last_y + 4.0, last_y + 22.0)
bottom_plate("vss", kf_end, last_y + 24.0, last_y + 44.0)

for net in order:
    kit.rect(top, "Metal3", spine[net][0], extent[net][0], spine[net][1], extent[net][1])
    if net in PORTS:
        kit.pin(top, "Metal3", net, spine[net][0], extent[net][1] - 1.0, spine[net][1], extent[net][1])

kit.write(top, kit.ROOT / "build" / "layout" / "restorer.gds")
bbox = top.bounding_box()
print(f"restorer {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
