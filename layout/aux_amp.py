import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

top = gdstk.Cell("aux_amp")

# PITCHES
X0 = 6.0             # first device of every row
DEVICE_GAP = 1.5
ROW_GAP = 4.0
TAP_TO_DEVICE = 2.5
TRACK_SPACE = 0.6
DROP_SPACE = 0.8

# wire widths for drops, tracks and spines (um), by net
HEAVY = {"vss": (2.0, 3.0, 4.0), "vdd33": (2.0, 3.0, 4.0), "tail": (2.0, 3.0, 3.0),
         "fold_p": (2.0, 3.0, 3.0), "fold_n": (2.0, 3.0, 3.0),
         "src_p": (2.0, 3.0, 3.0), "src_n": (2.0, 3.0, 3.0)}
SIGNAL = (0.8, 1.0, 1.2)


def drop_width(net):
    return HEAVY.get(net, SIGNAL)[0]


def track_width(net):
    return HEAVY.get(net, SIGNAL)[1]


def spine_width(net):
    return HEAVY.get(net, SIGNAL)[2]


def shapes(cell, layer):
    return sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == kit.LAYER[layer]),
                  key=lambda box: box[0][0])


class Row:
    """Devices side by side over one tap strip, with one M4 track per net running over the row."""

    def __init__(self, y, well):
        self.y = y
        self.well = well
        self.x = X0
        self.top = y
        self.drops = []          # (net, x0, x1, y0, y1): M3 drop landing on M2 over y0..y1
        self.device_y = y + 1.0 + TAP_TO_DEVICE
        self.oxide = []
        self.well_end = X0

    def mos(self, name, drain, gate, source, w, l, ng):
        device = kit.pcell("pmosHV" if self.well == "vdd33" else "nmosHV", w=w, l=l, ng=str(ng))
        active = shapes(device, "Activ")
        width = max(box[1][0] for box in active)
        height = max(box[1][1] for box in active)
        x, y = self.x, self.device_y
        top.add(gdstk.Reference(device, (x, y)))

        # drops across the footprint
        count = max(1, int(width // 16))
        pattern = []
        for _ in range(count):
            pattern += [("s", source), ("d", drain), ("g", gate)]
        used = sum(drop_width(net) for _, net in pattern)
        footprint = max(width, used + DROP_SPACE * len(pattern))
        gap = (footprint - used) / len(pattern)

        # Stripes of tall devices get wide gaps, to keep the drain coupling down.
        middle = y + height / 2
        split, inset = (0.5, 0.6) if height >= 4 else (0.15, 0.0)
        stripe = {"s": (y, middle - split), "d": (middle + split, y + height - inset),
                  "g": (y + height + 0.30, y + height + 0.66)}
        for key in ("s", "d"):
            kit.rect(top, "Metal2", x, stripe[key][0], x + footprint, stripe[key][1])
        for index, box in enumerate(shapes(device, "Metal1")):
            center = x + (box[0][0] + box[1][0]) / 2
            y0, y1 = stripe["s" if index % 2 == 0 else "d"]
            kit.via(top, "Via1", center - 0.145, y0, center + 0.145, y1)

        # gate bar
        fingers = shapes(device, "GatPoly")
        left, right = x + fingers[0][0][0], x + fingers[-1][1][0]
        kit.rect(top, "GatPoly", left, y + height + 0.18, right, y + height + 0.78)
        for box in fingers:
            center = x + (box[0][0] + box[1][0]) / 2
            kit.rect(top, "Cont", center - 0.08, y + height + 0.40, center + 0.08, y + height + 0.56)
        kit.rect(top, "Metal1", left, stripe["g"][0], right, stripe["g"][1])
        kit.via(top, "Via1", left, stripe["g"][0], right, stripe["g"][1])
        kit.rect(top, "Metal2", x, stripe["g"][0], x + footprint, stripe["g"][1])

        position = x + gap / 2
        for key, net in pattern:
            self.drops.append((net, position, position + drop_width(net)) + stripe[key])
            position += drop_width(net) + gap

        self.oxide.append((x, y, x + width, y + height))
        self.top = max(self.top, y + height + 1.0)
        self.x = x + footprint + DEVICE_GAP
        self.well_end = self.x
        return device

    def resistor(self, name, first, second, w, l):
        device = kit.pcell("rppd", w=w, l=l)
        body = shapes(device, "GatPoly")
        width = max(box[1][0] for box in body)
        length = float(l.rstrip("u"))
        x, y = self.x, self.y + 3.5
        top.add(gdstk.Reference(device, (x, y)))
        wide = width >= 10

        # top end, dropped over the body
        pad = (y + length + 0.13, y + length + 1.5)
        kit.via(top, "Via1", x + 0.02, pad[0], x + width - 0.02, pad[1])
        over = 8.0 if wide else min(width - 0.04, max(drop_width(first), 0.8))
        start = x + (width - over) / 2
        self.drops.append((first, start, start + over) + pad)

        # bottom end, dropped beside the body
        pad = (y - 1.5, y - 0.13)
        side = 3.0 if wide else drop_width(second)
        kit.via(top, "Via1", x + 0.02, pad[0], x + width - 0.02, pad[1])
        pad = (y - 3.0, y - 0.13)
        kit.rect(top, "Metal2", x + 0.02, pad[0], x + width + 1.0 + side, pad[1])
        self.drops.append((second, x + width + 0.8, x + width + 0.8 + side) + pad)

        self.top = max(self.top, y + length + 1.5)
        self.x = x + width + 1.0 + side + 2.0
        return device

    def skip(self, distance):
        self.x += distance

    def finish(self, tracks, tap_to=X0):
        """Tap strip, oxide, well and the row's tracks; returns the next row's base. The tap strip
        runs to tap_to where that is further than the row's own devices."""
        tap_net = self.well
        tap_end = max(self.well_end, tap_to)
        tap = kit.pcell("ntap1" if tap_net == "vdd33" else "ptap1", w=f"{tap_end - X0 + 5.0:.2f}u", l="1u")
        top.add(gdstk.Reference(tap, (X0 - 5.0, self.y)))
        self.drops.append((tap_net, X0 - 4.5, X0 - 2.5, self.y + 0.03, self.y + 0.97))
        kit.via(top, "Via1", X0 - 4.5, self.y + 0.03, X0 - 2.5, self.y + 0.97)

        if self.oxide:
            extra = 0.62
            x0 = min(box[0] for box in self.oxide) - extra
            x1 = max(box[2] for box in self.oxide) + extra
            y0 = min(box[1] for box in self.oxide) - extra
            y1 = max(box[3] for box in self.oxide) + 1.2
            kit.rect(top, "ThickGateOx", x0, y0, x1, y1)
            if self.well == "vdd33":
                kit.rect(top, "NWell", X0 - 6.0, self.y - 1.0, x1 + 0.6, y1 + 0.6)

        nets = []
        for net, *_ in self.drops:
            if net not in nets:
                nets.append(net)
        level = self.y
        for net in nets:
            x0 = min(d[1] for d in self.drops if d[0] == net)
            x1 = max(d[2] for d in self.drops if d[0] == net)
            band = (level, level + track_width(net))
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
# bias core, start-up, cascode gate sinks, tail and the folded branch sinks
row = Row(y, "vss")
row.mos("Mcore_n1", "vbn", "vbn", "vss", "20u", "1u", 2)
row.mos("Mcore_n2", "vbp", "vbn", "core_src", "80u", "1u", 8)
row.mos("Msu_sense", "sense", "vbn", "vss", "10u", "1u", 1)
row.mos("Msu_inject", "vbp", "sense", "vss", "2u", "1u", 1)
row.mos("Mcp_snk", "vbpc", "vbn", "vss", "10u", "1u", 1)
row.mos("Mcn_diode", "cn_mid", "cn_mid", "vss", "12.5u", "0.6u", 1)
for part in range(4):
    row.mos(f"Mtail_{part}", "tail", "vbn", "vss", "200u", "1u", 20)
for side in ("p", "n", "n", "p"):
    row.mos(f"Msink_{side}", f"sink_{side}", "diode", "vss", "40u", "1u", 4)
row.mos("Mncas_p", "diode", "vbnc", "sink_p", "200u", "0.6u", 10)
row.mos("Mncas_n", "out", "vbnc", "sink_n", "200u", "0.6u", 10)
y = row.finish(tracks)
nmos_end = row.well_end

# INPUT PAIR
# Common centroid over four rows of six. The first row's tap strip runs on over the cascodes at the
# NMOS row's right end, whose 20 um fingers reach more than 20 um from their own strip (LU.b).
for index, pattern in enumerate(("pnnppn", "nppnnp", "nppnnp", "pnnppn")):
    row = Row(y, "vss")
    for side in pattern:
        fold, gate = ("fold_p", "inp") if side == "p" else ("fold_n", "inn")
        row.mos(f"Min_{side}", fold, gate, "tail", "350u", "0.45u", 35)
    y = row.finish(tracks, tap_to=nmos_end if index == 0 else X0)
y += 2.0

# PMOS CASCODES
row = Row(y, "vdd33")
for side in ("p", "n", "n", "p"):
    drain = "diode" if side == "p" else "out"
    row.mos(f"Mcas_{side}", drain, "vbpc", f"fold_{side}", "400u", "0.6u", 40)
y = row.finish(tracks)

# FOLD SOURCES
for pattern in ("pnpnpn", "npnpnp"):
    row = Row(y, "vdd33")
    for side in pattern:
        row.mos(f"Msrc_{side}", f"fold_{side}", "vbp", f"src_{side}", "190u", "1u", 19)
    y = row.finish(tracks)

# PMOS BIAS AND RESISTORS
row = Row(y, "vdd33")
row.mos("Mcore_p1", "vbp", "vbp", "core_p1", "40u", "1u", 4)
row.mos("Mcore_p2", "vbn", "vbp", "core_p2", "40u", "1u", 4)
row.mos("Msu_pull", "sense", "vss", "vdd33", "1u", "20u", 1)
row.mos("Mcn_src", "vbnc", "vbp", "cn_top", "20u", "1u", 2)
row.mos("Mcp_diode", "vbpc", "vbpc", "cp_mid", "50u", "0.6u", 5)
row.skip(6.0)
row.resistor("Rcore", "core_src", "vss", "2u", "16.6u")
row.resistor("Rcore_p1", "vdd33", "core_p1", "2u", "62.5u")
row.resistor("Rcore_p2", "vdd33", "core_p2", "2u", "62.5u")
row.resistor("Rcn_top", "vdd33", "cn_top", "1u", "62.5u")
row.resistor("Rcn", "vbnc", "cn_mid", "1u", "69u")
row.resistor("Rcp", "vdd33", "cp_mid", "1u", "114u")
row.resistor("Rsrc_p", "vdd33", "src_p", "20u", "21.9u")
row.resistor("Rsrc_n", "vdd33", "src_n", "20u", "21.9u")
row.resistor("Rz", "out", "lead", "2u", "4.4u")
height = row.finish(tracks) - ROW_GAP

# SPINES
# every net met in more than one row gets a vertical M3 spine right of the rows
rows_end = max(x1 for _, _, x1, _, _ in tracks) + 4.0
order = ["inp", "inn", "out", "diode", "vbpc", "vbnc", "cn_mid", "sense", "core_src", "vbn", "vbp",
         "src_p", "src_n", "fold_p", "fold_n", "tail", "vdd33", "vss"]
spine = {}
x = rows_end
for net in order:
    spine[net] = (x, x + spine_width(net))
    x += spine_width(net) + 1.0
spines_end = x

PORTS = ("inp", "inn", "out", "vdd33", "vss")
for net in order:
    bands = [t for t in tracks if t[0] == net]
    x0, x1 = spine[net]
    y0 = min(t[3] for t in bands)
    y1 = max(t[4] for t in bands)
    if net in PORTS:
        y1 = height
        kit.pin(top, "Metal3", net, x0, y1 - 2.0, x1, y1)
    kit.rect(top, "Metal3", x0, y0, x1, y1)
    for _, left, _, b0, b1 in bands:
        kit.rect(top, "Metal4", left, b0, x1, b1)
        kit.via(top, "Via3", x0, b0, x1, b1)

# nets that stay inside one row
for net, left, right, b0, b1 in tracks:
    if net not in spine and net != "lead":
        kit.rect(top, "Metal4", left, b0, right, b1)

# LEAD NETWORK
# Six MIMs of 72 um x 75 um, since the kit allows at most 5625 um2 per MIM. They sit over the
# spines and the right of the rows, whose wiring stays at Metal4 and below.
cap = kit.pcell("cmim", w="72u", l="75u")
cap_w, cap_h = 72.0, 75.0
pitch_x, pitch_y = cap_w + 3.0, cap_h + 3.0
cap_x0 = spines_end - pitch_x - cap_w
for column in range(2):
    for level in range(3):
        top.add(gdstk.Reference(cap, (cap_x0 + column * pitch_x, 0.6 + level * pitch_y)))
plate = (cap_x0 - 0.6, 0.0, cap_x0 + pitch_x + cap_w + 0.6, 0.6 + 2 * pitch_y + cap_h + 0.6)
kit.rect(top, "Metal5", *plate)

# top plates joined on TopMetal1
for column in range(2):
    center = cap_x0 + column * pitch_x + cap_w / 2
    kit.rect(top, "TopMetal1", center - 3.0, 0.6 + cap_h / 2, center + 3.0, 0.6 + 2 * pitch_y + cap_h / 2)
for level in range(3):
    center = 0.6 + level * pitch_y + cap_h / 2
    kit.rect(top, "TopMetal1", cap_x0 + cap_w / 2, center - 3.0, cap_x0 + pitch_x + cap_w / 2, center + 3.0)

# bottom plates to vss
for net, left, _, b0, b1 in tracks:
    if net == "vss" and b1 < plate[3] - 1.0:
        kit.via(top, "Via4", spine["vss"][0] - 5.0, b0, spine["vss"][0] - 1.0, b1)

# lead from Rz to the plates, through an island right of the bottom plate
lead = next(t for t in tracks if t[0] == "lead")
island = (plate[2] + 3.0, lead[3], plate[2] + 7.0, lead[4])
kit.rect(top, "Metal4", lead[1], lead[3], island[2], lead[4])
kit.via(top, "Via4", *island)
kit.rect(top, "Metal5", island[0], island[1] - 1.0, island[2], island[3] + 1.0)
kit.via(top, "TopVia1", island[0], island[1] - 1.0, island[2], island[3] + 1.0)
target = min(range(3), key=lambda level: abs(0.6 + level * pitch_y + cap_h / 2 - lead[3]))
target_y = 0.6 + target * pitch_y + cap_h / 2
kit.rect(top, "TopMetal1", island[0] - 0.5, island[1] - 1.5, island[2] + 0.5, island[3] + 1.5)
kit.rect(top, "TopMetal1", island[0] - 0.5, min(target_y - 3.0, island[1] - 1.5), island[2] + 0.5,
         max(target_y + 3.0, island[3] + 1.5))
kit.rect(top, "TopMetal1", cap_x0 + pitch_x + cap_w / 2, target_y - 3.0, island[2] + 0.5, target_y + 3.0)

kit.write(top, kit.ROOT / "build" / "layout" / "aux_amp.gds")
bbox = top.bounding_box()
print(f"aux_amp {bbox[1][0] - bbox[0][0]:.1f} x {bbox[1][1] - bbox[0][1]:.1f} um")
