import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

OUT = kit.ROOT / "build" / "layout" / "mirror.gds"
top = gdstk.Cell("mirror")

# Cut size, space, space in large arrays, metal enclosure (um)
CUT = {
    "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
}


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    kit.rect(top, layer, grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))


def cuts(name, x0, y0, x1, y1):
    """Metal on both sides and a cut array; arrays above 3 x 3 keep the wider space in x."""
    size, space, wide, enclosure = CUT[name]
    below, above = kit.METALS[kit.VIAS.index(name)], kit.METALS[kit.VIAS.index(name) + 1]
    box(below, x0, y0, x1, y1)
    box(above, x0, y0, x1, y1)

    def count(length, pitch):
        return max(1, int((length - 2 * enclosure - size) / pitch + 1e-9) + 1)

    ny = count(y1 - y0, size + space)
    nx = count(x1 - x0, size + space)
    xspace = wide if nx > 3 and ny > 3 else space
    nx = count(x1 - x0, size + xspace)
    sx = x0 + (x1 - x0 - (nx - 1) * (size + xspace) - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * (size + space) - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = grid(sx + i * (size + xspace)), grid(sy + j * (size + space))
            kit.rect(top, name, x, y, x + size, y + size)


def stack(bottom, upper, x0, y0, x1, y1):
    for name in kit.VIAS[kit.METALS.index(bottom):kit.METALS.index(upper)]:
        cuts(name, x0, y0, x1, y1)


def place(device, x, y, rotation=0):
    top.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=rotation))


def shapes(device, layer):
    found = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == (kit.LAYER[layer][0], 0)]
    return sorted(found, key=lambda b: (b[0][0], b[0][1]))


class Mos:
    """One PCell transistor: its strips (outer set 'a', inner set 'b') and gate fingers, placed at x, y."""

    def __init__(self, kind, w, l, ng, x, y):
        self.cell = kit.pcell(kind, w=w, l=l, ng=str(ng))
        active = max(shapes(self.cell, "Activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.x, self.y = x, y
        self.width, self.height = active[1][0], active[1][1]
        self.y1 = y + self.height
        strips = [b for b in shapes(self.cell, "Metal1") if b[1][1] - b[0][1] > self.height - 0.01]
        self.strips = [x + (b[0][0] + b[1][0]) / 2 for b in strips]
        self.fingers = [(x + b[0][0], x + b[1][0]) for b in shapes(self.cell, "GatPoly") if b[1][1] - b[0][1] > self.height]
        self.a = self.strips[0::2]
        self.b = self.strips[1::2]
        place(self.cell, x, y)


# RAILS AND TRACKS
# Tracks are horizontal Metal3 lines above the devices. Risers from the devices come up on Metal2,
# drops from the capacitors come down on Metal4, and the array reaches its tracks on Metal4 too.
TRACK_NETS = ["vss", "min", "vhv", "eac", "vac", "ibhv", "h1", "h2"]
TRACK_WIDTH = {}
TRACK = {}
y = 56.75
for net in TRACK_NETS:
    width = TRACK_WIDTH.get(net, 0.5)
    TRACK[net] = y + width / 2
    y += width + 0.5
Y_TRACKS_END = y
taps = {net: [] for net in TRACK_NETS}


def riser(net, x, y_from, width=0.3):
    """Metal2 from a device terminal up to its track."""
    y, half = TRACK[net], TRACK_WIDTH.get(net, 0.5) / 2
    box("Metal2", x - width / 2, y_from, x + width / 2, y + half)
    cuts("Via2", x - width / 2, y - half, x + width / 2, y + half)
    taps[net].append(x)


def lift(net, x, y_from, width=0.6):
    """Metal4 from the array up to its track."""
    y, half = TRACK[net], TRACK_WIDTH.get(net, 0.5) / 2
    box("Metal4", x - width / 2, y_from, x + width / 2, y + half)
    cuts("Via3", x - width / 2, y - half, x + width / 2, y + half)
    taps[net].append(x)


def drop(net, x, y_from, width=0.6):
    """Metal4 from a capacitor tab down to its track."""
    y, half = TRACK[net], TRACK_WIDTH.get(net, 0.5) / 2
    box("Metal4", x - width / 2, y - half, x + width / 2, y_from)
    cuts("Via3", x - width / 2, y - half, x + width / 2, y + half)
    taps[net].append(x)


def poly_gate(fingers, y0):
    """Poly bar under the fingers, contacts along it and the Metal1 rail over them."""
    x0, x1 = fingers[0][0], fingers[-1][1]
    box("GatPoly", x0, y0 - 0.70, x1, y0 - 0.15)
    n = int((x1 - x0 - 0.2 - 0.16) / 0.4) + 1
    start = x0 + (x1 - x0 - (n - 1) * 0.4 - 0.16) / 2
    for i in range(n):
        box("Cont", start + i * 0.4, y0 - 0.52, start + i * 0.4 + 0.16, y0 - 0.36)
    box("Metal1", x0, y0 - 0.57, x1, y0 - 0.31)


def strip_vias(xs, y0, y1):
    for x in xs:
        cuts("Via1", x - 0.145, y0, x + 0.145, y1)


def strip_up(xs, y_from, y_to):
    for x in xs:
        box("Metal1", x - 0.08, y_from, x + 0.08, y_to)


def ptap(x0, x1, y):
    """Substrate tie row with its bottom at y and a widened Metal1 strap."""
    place(kit.pcell("ptap1", w=f"{grid(x1 - x0):.3f}u", l="0.6u"), x0, y)
    box("Metal1", x0 + 0.2, y + 0.1, x1 - 0.2, y + 0.5)


def ntap(x0, x1, y):
    place(kit.pcell("ntap1", w=f"{grid(x1 - x0):.3f}u", l="1u"), x0, y)


# UNIT ARRAY
# Rows of the 14 um / 0.5 um unit at a 3.52 um pitch, so neighbours share their source strips.
# D and T alternate in every row, E sits at the centre of row B, and each row ends in a dummy.
PITCH = 3.52
ROW_A = ["X"] + ["D", "T"] * 13 + ["X"]
ROW_B = ["X"] + ["D", "T"] * 6 + ["E"] + ["T", "D"] * 6 + ["X"]
Y_ROW = {"A": 3.0, "B": 14.5, "Cd": 26.0, "Ct": 37.5, "E": 49.0}
UNIT = ("nmos", "14u", "0.5u", 4)
ENERGY_UNIT = UNIT  # kE = 1/25
ARRAY_RIGHT = len(ROW_A) * PITCH + 0.3

# side buses on Metal3
LEFT_MIN = (-13.5, -10.5)
LEFT_ND = (-9.0, -6.0)
LEFT_VSS = (-4.5, -1.5)
RIGHT_VSS = (ARRAY_RIGHT + 1.5, ARRAY_RIGHT + 4.5)
RIGHT_NT = (ARRAY_RIGHT + 5.5, ARRAY_RIGHT + 8.5)
E_PAD = []


def tap_row(y0, x1=ARRAY_RIGHT):
    """ptap row under an array row, tied to both vss buses."""
    ptap(0.0, x1, y0 - 2.3)
    box("Metal1", LEFT_VSS[0], y0 - 2.2, RIGHT_VSS[1], y0 - 1.8)
    stack("Metal1", "Metal3", LEFT_VSS[0], y0 - 2.2, LEFT_VSS[1], y0 - 1.8)
    stack("Metal1", "Metal3", RIGHT_VSS[0], y0 - 2.2, RIGHT_VSS[1], y0 - 1.8)


def unit_row(kinds, y0):
    units = [Mos(*(ENERGY_UNIT if kind == "E" else UNIT), i * PITCH, y0) for i, kind in enumerate(kinds)]
    right = units[-1].x + units[-1].width
    tap_row(y0, right)

    # gates on the diode leg's drains
    live = [f for unit, kind in zip(units, kinds) if kind != "X" for f in unit.fingers]
    poly_gate(live, y0)
    box("Metal1", LEFT_ND[0], y0 - 0.57, live[0][0], y0 - 0.31)
    stack("Metal1", "Metal3", LEFT_ND[0], y0 - 1.0, LEFT_ND[1], y0 - 0.25)
    for unit, kind in zip(units, kinds):
        if kind == "X":
            x0, x1 = unit.fingers[0][0], unit.fingers[-1][1]
            box("GatPoly", x0, unit.y1 + 0.15, x1, unit.y1 + 0.70)
            for i in range(7):
                box("Cont", x0 + 0.1 + i * 0.44, unit.y1 + 0.36, x0 + 0.26 + i * 0.44, unit.y1 + 0.52)
            box("Metal1", unit.strips[0] - 0.08, unit.y1 + 0.31, unit.strips[-1] + 0.08, unit.y1 + 0.57)
            strip_up(unit.strips, unit.y1 - 0.1, unit.y1 + 0.57)

    # sources and dummies on the vss strap
    strap = (y0 + 0.15, y0 + 2.0)
    box("Metal2", LEFT_VSS[0], strap[0], RIGHT_VSS[1], strap[1])
    for unit, kind in zip(units, kinds):
        strip_vias(unit.strips if kind == "X" else unit.a, *strap)
    cuts("Via2", LEFT_VSS[0], strap[0], LEFT_VSS[1], strap[1])
    cuts("Via2", RIGHT_VSS[0], strap[0], RIGHT_VSS[1], strap[1])

    # drains: nd on the lower bus, nt on the upper bus, ne on its own pad
    nd_bus = (y0 + 4.2, y0 + 5.7)
    nt_bus = (y0 + 6.2, y0 + 7.7)
    box("Metal2", LEFT_ND[0], nd_bus[0], right, nd_bus[1])
    box("Metal2", 0.0, nt_bus[0], RIGHT_NT[1], nt_bus[1])
    cuts("Via2", LEFT_ND[0], nd_bus[0], LEFT_ND[1], nd_bus[1])
    cuts("Via2", RIGHT_NT[0], nt_bus[0], RIGHT_NT[1], nt_bus[1])
    for unit, kind in zip(units, kinds):
        if kind == "D":
            strip_up(unit.b, unit.y1 - 0.1, nd_bus[1])
            strip_vias(unit.b, *nd_bus)
        elif kind == "T":
            strip_up(unit.b, unit.y1 - 0.1, nt_bus[1])
            strip_vias(unit.b, *nt_bus)
        elif kind == "E":
            pad = (y0 + 8.2, y0 + 9.0)
            strip_up(unit.b, unit.y1 - 0.1, pad[1])
            strip_vias(unit.b, *pad)
            box("Metal2", unit.b[0] - 0.145, pad[0], unit.b[-1] + 0.145, pad[1])
            E_PAD.append((unit.b[0] - 0.145, pad[0], unit.b[-1] + 0.145, pad[1]))


def cascode_row(y0, source_side):
    """One 350 um cascode: source strap and drain bus on Metal2 doubled by Metal3 over the device."""
    device = Mos("nmos", "350u", "0.5u", 100, 0.0, y0)
    right = device.width
    tap_row(y0, right)

    # gate on the mirror input
    poly_gate(device.fingers, y0)
    box("Metal1", LEFT_MIN[0], y0 - 0.57, device.fingers[0][0], y0 - 0.31)
    stack("Metal1", "Metal3", LEFT_MIN[0], y0 - 1.0, LEFT_MIN[1], y0 - 0.25)

    strap = (y0 + 0.15, y0 + 2.3)
    strip_vias(device.a, *strap)
    cuts("Via2", 0.2, strap[0], right - 0.2, strap[1])
    if source_side == "left":
        box("Metal2", LEFT_ND[0], strap[0], right, strap[1])
        cuts("Via2", LEFT_ND[0], strap[0], LEFT_ND[1], strap[1])
    else:
        box("Metal2", 0.0, strap[0], RIGHT_NT[1], strap[1])
        cuts("Via2", RIGHT_NT[0], strap[0], RIGHT_NT[1], strap[1])

    bus = (y0 + 4.2, y0 + 6.7)
    strip_up(device.b, device.y1 - 0.1, bus[1])
    strip_vias(device.b, *bus)
    cuts("Via2", 0.2, bus[0], right - 0.2, bus[1])
    return bus


unit_row(ROW_A, Y_ROW["A"])
unit_row(ROW_B, Y_ROW["B"])

# cascodes
min_bus = cascode_row(Y_ROW["Cd"], "left")
box("Metal2", LEFT_MIN[0], min_bus[0], 1.0, min_bus[1])
cuts("Via2", LEFT_MIN[0], min_bus[0], LEFT_MIN[1], min_bus[1])
tout_bus = cascode_row(Y_ROW["Ct"], "right")
X_LEFT = LEFT_MIN[0] - 1.5
box("Metal2", X_LEFT, tout_bus[0], 0.2, tout_bus[1])
kit.pin(top, "Metal2", "tout", X_LEFT, tout_bus[0], X_LEFT + 1.0, tout_bus[1])

# side buses
Y_VSS_TOP = Y_ROW["E"] - 1.8
box("Metal3", LEFT_VSS[0], Y_ROW["A"] - 2.2, LEFT_VSS[1], Y_VSS_TOP)
box("Metal3", RIGHT_VSS[0], Y_ROW["A"] - 2.2, RIGHT_VSS[1], Y_VSS_TOP)
box("Metal3", LEFT_ND[0], Y_ROW["A"] - 1.0, LEFT_ND[1], Y_ROW["Cd"] + 2.3)
box("Metal3", RIGHT_NT[0], Y_ROW["A"] + 6.2, RIGHT_NT[1], Y_ROW["Ct"] + 2.3)
box("Metal3", LEFT_MIN[0], Y_ROW["A"] - 1.0, LEFT_MIN[1], Y_ROW["Ct"] - 0.25)
kit.pin(top, "Metal3", "min", LEFT_MIN[0], Y_ROW["A"] - 1.0, LEFT_MIN[1], Y_ROW["A"] + 1.0)
kit.pin(top, "Metal3", "vss", LEFT_VSS[0], Y_ROW["A"] - 2.2, LEFT_VSS[1], Y_ROW["A"] - 0.2)

# array nets up to their tracks
cuts("Via3", LEFT_MIN[0], min_bus[0], LEFT_MIN[1], min_bus[1])
lift("min", sum(LEFT_MIN) / 2, min_bus[0], width=1.2)
cuts("Via3", LEFT_VSS[0], Y_VSS_TOP - 1.5, LEFT_VSS[1], Y_VSS_TOP)
lift("vss", sum(LEFT_VSS) / 2, Y_VSS_TOP - 1.5)


# SMALL DEVICES
# Each device takes its gate to a riser on one side and its outer strips to a riser on the other;
# the inner strips go up to a drain bus with its riser at the centre.
def device(name, kind, w, l, ng, x, y0, gate, outer, inner, gate_side="left", tap=None, width=0.3):
    margin = 1.6
    mos = Mos(kind, w, l, ng, x + margin, y0)
    left, right = mos.x, mos.x + mos.width
    x_gate = left - margin if gate_side == "left" else right + margin
    x_outer = right + margin if gate_side == "left" else left - margin

    poly_gate(mos.fingers, y0)
    box("Metal1", min(x_gate, mos.fingers[0][0]) - 0.25, y0 - 0.57, max(x_gate, mos.fingers[-1][1]) + 0.25, y0 - 0.31)
    cuts("Via1", x_gate - 0.25, y0 - 1.0, x_gate + 0.25, y0 - 0.25)

    strap = (y0 + 0.15, y0 + min(2.0, mos.height - 0.15))
    strip_vias(mos.a, *strap)
    box("Metal2", min(x_outer, left) - 0.15, strap[0], max(x_outer, right) + 0.15, strap[1])

    bus = (mos.y1 + 0.6, mos.y1 + 1.2)
    strip_up(mos.b, mos.y1 - 0.1, bus[1])
    strip_vias(mos.b, *bus)
    box("Metal2", mos.b[0] - 0.145, bus[0], mos.b[-1] + 0.145, bus[1])
    x_inner = mos.b[len(mos.b) // 2]

    if tap is not None:
        box("Metal2", x_outer - 0.15, tap[0], x_outer + 0.15, strap[1])
        cuts("Via1", x_outer - 0.15, tap[0], x_outer + 0.15, tap[1])
    for net, x, y in ((gate, x_gate, y0 - 1.0), (outer, x_outer, strap[0]), (inner, x_inner, bus[0])):
        if net in TRACK:
            riser(net, x, y, width)
    return mos, x_outer, strap, bus


# energy path: the HV cascode left of the energy cascode, nec joined on Metal2
Y_E = Y_ROW["E"]
tap_row(Y_E)
x_ne = (E_PAD[0][0] + E_PAD[0][2]) / 2
stack("Metal2", "Metal4", *E_PAD[0])
_, x_nec, eh_strap, _ = device("XMeh", "nmosHV", "10u", "0.45u", 2, x_ne - 7.4, Y_E, "vhv", "nec", "eac")
ec, _, ec_strap, ec_bus = device("XMec", *UNIT, x_ne, Y_E, "min", "ne", "nec", gate_side="right")
box("Metal4", x_ne - 0.3, E_PAD[0][1], x_ne + 0.3, ec_strap[1])
stack("Metal2", "Metal4", x_ne - 0.4, ec_strap[0], x_ne + 0.4, ec_strap[1])
box("Metal2", x_nec - 0.15, eh_strap[0], x_nec + 0.15, ec_bus[1])
box("Metal2", x_nec - 0.15, ec_bus[0], ec.b[0], ec_bus[1])

# HV cascode bias: two HV diodes and an LV diode on ibhv
Y_D = Y_ROW["E"]
X_D = ARRAY_RIGHT + 12.0
tap_nmos = (Y_D - 2.2, Y_D - 1.8)
row = [("XMh1", "nmosHV", "20u", "0.45u", 2, "ibhv", "h1", "ibhv"),
       ("XMh2", "nmosHV", "20u", "0.45u", 2, "h1", "h2", "h1"),
       ("XMh3", "nmos", "4u", "0.5u", 1, "h2", "vss", "h2")]
x = X_D
for name, kind, w, l, ng, gate, outer, inner in row:
    _, x_outer, _, _ = device(name, kind, w, l, ng, x, Y_D, gate, outer, inner,
                              tap=tap_nmos if outer == "vss" else None)
    x = x_outer + 1.4
X_N_END = x
ptap(X_D - 1.0, X_N_END, Y_D - 2.3)


# RESISTORS
# Folded rppd, turned over so both ends face the tracks
RES = [("XRhv", "0.5u", "9.635u", 1, "ibhv", "vhv"),
       ("XRdc", "0.5u", "35.83u", 7, "eac", "vac")]
Y_RES = 55.0
x = X_N_END + 2.0
for name, w, l, bends, net_a, net_b in RES:
    res = kit.pcell("rppd", w=w, l=l, b=str(bends))
    (bx0, _), (bx1, _) = res.bounding_box()
    origin = x + bx1
    place(res, origin, Y_RES, rotation=math.pi)
    ends = [b for b in shapes(res, "Metal1")]
    for net, end in zip((net_a, net_b), ends):
        xc = origin - (end[0][0] + end[1][0]) / 2
        cuts("Via1", xc - 0.145, Y_RES + 0.135, xc + 0.145, Y_RES + 0.425)
        riser(net, xc, Y_RES + 0.135)
    x = origin - bx0 + 2.0
X_RES_END = x


# CAPACITORS
# Bottom plates on Metal5 reach down through a tab, top plates through a TopMetal1 tab onto a Metal5 island.
Y_MIM = Y_TRACKS_END + 5.5


def mim(size, x, y):
    place(kit.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)


def bottom_tab(net, x):
    box("Metal5", x - 1.0, Y_MIM - 3.0, x + 1.0, Y_MIM)
    cuts("Via4", x - 1.0, Y_MIM - 3.0, x + 1.0, Y_MIM - 1.0)
    drop(net, x, Y_MIM - 1.2)


def top_tab(net, x, width=0.6):
    y_island = Y_MIM - 0.6 - 1.0 - 2.0
    box("TopMetal1", x - 1.0, y_island, x + 1.0, Y_MIM + 2.0)
    box("Metal5", x - 1.0, y_island, x + 1.0, y_island + 2.0)
    cuts("TopVia1", x - 1.0, y_island + 0.4, x + 1.0, y_island + 1.6)
    cuts("Via4", x - 1.0, y_island, x + 1.0, y_island + 0.5)
    drop(net, x, y_island + 0.4, width)


def mim_square(size, x, y):
    """Four cmim units in a square, bottom plates abutted on Metal5 and top plates joined by a TopMetal1 bar."""
    for i in range(2):
        for j in range(2):
            mim(size, x + i * (size + 1.2), y + j * (size + 1.2))
    box("TopMetal1", x + size - 2.0, y + 5.0, x + size + 3.2, y + 2 * size - 4.0)
    return 2 * size + 1.2


GAP = 5.0
x = LEFT_MIN[0] + 0.6

for net, size, offsets in (("vhv", 20, (4.0, 12.0)),):
    mim(size, x, Y_MIM)
    bottom_tab("vss", x + offsets[0])
    top_tab(net, x + offsets[1])
    x += size + 1.2 + GAP

AC = 40.8
x_ac = x
span = mim_square(AC, x_ac, Y_MIM)
top_tab("eac", x_ac + 10.0)
Y_TOP = Y_MIM + span + 0.6
kit.pin(top, "Metal5", "eout", x_ac + 10.0, Y_TOP - 2.0, x_ac + 14.0, Y_TOP - 0.6)
X_RIGHT = max(X_RES_END, x_ac + span + 0.6)


# TRACKS
PORTS = ("eac", "vac", "ibhv")
for net, xs in taps.items():
    if not xs:
        continue
    y, half = TRACK[net], TRACK_WIDTH.get(net, 0.5) / 2
    x1 = X_RIGHT if net in PORTS else max(xs) + 0.6
    box("Metal3", min(xs) - 0.6, y - half, x1, y + half)
    if net in PORTS:
        kit.pin(top, "Metal3", net, X_RIGHT - 1.0, y - half, X_RIGHT, y + half)

kit.write(top, OUT)
