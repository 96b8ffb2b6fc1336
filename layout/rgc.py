import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# COMMON-CENTROID PATTERN
# Columns of one source unit, its cascode and its rppd unit, three tiers of 17 columns from the
# bottom up: A is IB, B is Isub, C is IB/25 at the centre. Dummy columns close every tier.
PATTERN = [
    "BABABABAABBABABAB",
    "ABABABABCAABABABA",
    "BABABABABABABABAB",
]

PITCH = 14.2  # column pitch, one ntap stripe in every gap
TIER = 52.4

# tier rows, from the tier base
BUS = (0.0, 2.0)  # vdd33
RES_Y = 3.0
SOURCE_BAR = (16.8, 19.9)
DEG_TRACKS = {"A": (16.9, 18.1), "B": (18.6, 19.8)}
SOURCE_Y = 20.4
MID_BAR = (31.4, 34.5)
MID_TRACKS = {"A": (31.5, 32.7), "B": (33.2, 34.4)}
CASCODE_Y = 35.0
OUT_BAR = (47.0, 51.8)  # a wide gap to the vbpc line keeps isub's coupling low
OUT_TRACKS = {"B": (47.1, 48.3), "A": (50.5, 51.7)}
LOCAL_TRACK = (48.8, 50.0)
WELL = (19.4, 46.0)

BAR_HALF = 5.8
GATE = 0.34  # gate poly left edge from the active edge


def transistor(top, device, x0, y0, fingers, length, height, below, above, dummy):
    """One multi-finger device: sources down to the bar below, drains up to the bar above, gates strapped on top."""
    top.add(gdstk.Reference(device, (x0, y0)))
    pitch = length + 0.38
    island = 0.36 if pitch > 0.9 else 0.26

    for k in range(fingers + 1):
        x = x0 + 0.15 + pitch * k
        if k % 2 == 0:
            kit.rect(top, "Metal1", x - 0.08, below, x + 0.08, y0)
        else:
            kit.rect(top, "Metal1", x - 0.08, y0 + height, x + 0.08, above)

    # gate strap
    kit.rect(top, "GatPoly", x0 + GATE, y0 + height + 0.18, x0 + GATE + pitch * (fingers - 1) + length, y0 + height + 0.64)
    islands = []
    for k in range(2, fingers, 2):
        x = x0 + 0.15 + pitch * k
        kit.rect(top, "Cont", x - 0.08, y0 + height + 0.34, x + 0.08, y0 + height + 0.50)
        box = (x - island / 2, y0 + height + 0.22, x + island / 2, y0 + height + 0.62)
        if dummy:
            kit.rect(top, "Metal1", *box)
            kit.rect(top, "Metal1", x - 0.08, y0 + height, x + 0.08, box[1])
        else:
            kit.via(top, "Via1", *box)
        islands.append(box)
    return islands


def gate_line(top, x0, x1, y):
    kit.rect(top, "Metal2", x0, y + 0.17, x1, y + 0.67)


def main():
    source = kit.pcell("pmosHV", w="80u", l="1u", ng="8")
    cascode = kit.pcell("pmosHV", w="80u", l="0.6u", ng="8")
    resistor = kit.pcell("rppd", w="0.8u", l="12.8u")
    tap = kit.pcell("ntap1", w="1u", l="24.6u")
    half = kit.pcell("pmosHV", w="600u", l="0.4u", ng="30")
    block_tap = kit.pcell("ntap1", w="1u", l="20u")

    top = gdstk.Cell("rgc")
    columns = len(PATTERN[0]) + 2
    right = PITCH * columns  # last gap
    a_count = sum(row.count("A") for row in PATTERN)
    b_count = sum(row.count("B") for row in PATTERN)
    assert a_count == b_count == 25

    # RISERS
    # Metal3 verticals over the dummy columns tie each tier's tracks together.
    left_risers = ["deg_A", "deg_B", "mid_A", "mid_B", "vbp", "vbpc"]
    riser_x = {name: (0.3 + 2.2 * i, 1.9 + 2.2 * i) for i, name in enumerate(left_risers)}
    riser_x["isub"] = (right - 12.6, right - 11.0)
    riser_x["in"] = (right - 9.6, right - 6.6)
    riser_bottom, riser_top = SOURCE_BAR[0], TIER * len(PATTERN) + 2.0
    for x0, x1 in riser_x.values():
        kit.rect(top, "Metal3", x0, riser_bottom, x1, riser_top)

    def tie(net, y0, y1):
        kit.via(top, "Via2", riser_x[net][0], y0, riser_x[net][1], y1)

    for tier, row in enumerate(PATTERN):
        yb = TIER * tier
        units = "D" + row + "D"

        # vdd33 bus, Metal2 over Metal1
        kit.rect(top, "Metal1", -1.5, yb + BUS[0], right + 1.5, yb + BUS[1])
        kit.via(top, "Via1", -1.0, yb + BUS[0] + 0.3, right + 1.0, yb + BUS[1] - 0.3)

        # wells and thick oxide
        for layer in ("NWell", "ThickGateOx"):
            kit.rect(top, layer, -1.5, yb + WELL[0], right + 1.5, yb + WELL[1])

        # ntap stripes, Metal1 down to this bus and up to the next
        for gap in range(columns + 1):
            gx = PITCH * gap
            top.add(gdstk.Reference(tap, (gx - 0.5, yb + SOURCE_Y)))
            upper = yb + TIER + 1.0 if tier < len(PATTERN) - 1 else yb + OUT_BAR[1]
            kit.rect(top, "Metal1", gx - 0.42, yb + 1.0, gx + 0.42, upper)

        # tracks and gate lines across the tier
        for tracks in (DEG_TRACKS, MID_TRACKS, OUT_TRACKS):
            for y0, y1 in tracks.values():
                kit.rect(top, "Metal2", 0.5, yb + y0, right - 0.5, yb + y1)
        gate_line(top, 0.5, right - 0.5, yb + SOURCE_Y + 10.0)
        gate_line(top, 0.5, right - 0.5, yb + CASCODE_Y + 10.0)

        for group in ("A", "B"):
            tie(f"deg_{group}", yb + DEG_TRACKS[group][0], yb + DEG_TRACKS[group][1])
            tie(f"mid_{group}", yb + MID_TRACKS[group][0], yb + MID_TRACKS[group][1])
        tie("vbp", yb + SOURCE_Y + 10.17, yb + SOURCE_Y + 10.67)
        tie("vbpc", yb + CASCODE_Y + 10.17, yb + CASCODE_Y + 10.67)
        tie("in", yb + OUT_TRACKS["A"][0], yb + OUT_TRACKS["A"][1])
        tie("isub", yb + OUT_TRACKS["B"][0], yb + OUT_TRACKS["B"][1])

        # unit columns
        for column, group in enumerate(units):
            cx = PITCH * column + PITCH / 2
            dummy = group == "D"
            x0, x1 = cx - BAR_HALF, cx + BAR_HALF
            if dummy:
                # dummy bars reach the outer ntap stripe, so gate, source and drain sit on vdd33
                x0, x1 = (-0.42, x1) if column == 0 else (x0, right + 0.42)
            # each output bar lies under its own track only, to keep in and isub apart
            out_bar = OUT_BAR if dummy else {"A": OUT_TRACKS["A"], "B": OUT_TRACKS["B"], "C": LOCAL_TRACK}[group]
            out_bar = (out_bar[0] - 0.1, out_bar[1] + 0.1)
            for y0, y1 in (SOURCE_BAR, MID_BAR, out_bar):
                kit.rect(top, "Metal1", x0, yb + y0, x1, yb + y1)

            top.add(gdstk.Reference(resistor, (cx - 0.4, yb + RES_Y)))
            kit.rect(top, "Metal1", cx - 0.38, yb + BUS[1] - 0.5, cx + 0.38, yb + RES_Y - 0.13)
            kit.rect(top, "Metal1", cx - 0.38, yb + RES_Y + 13.23 - 0.3, cx + 0.38, yb + SOURCE_BAR[0] + 0.5)

            transistor(top, source, cx - 5.67, yb + SOURCE_Y, 8, 1.0, 10.0,
                       yb + SOURCE_BAR[1], yb + MID_BAR[0], dummy)
            transistor(top, cascode, cx - 4.07, yb + CASCODE_Y, 8, 0.6, 10.0,
                       yb + MID_BAR[1], yb + out_bar[0], dummy)

            if group in "AB":
                kit.via(top, "Via1", cx - BAR_HALF, yb + DEG_TRACKS[group][0], cx + BAR_HALF, yb + DEG_TRACKS[group][1])
                kit.via(top, "Via1", cx - BAR_HALF, yb + MID_TRACKS[group][0], cx + BAR_HALF, yb + MID_TRACKS[group][1])
                kit.via(top, "Via1", cx - BAR_HALF, yb + OUT_TRACKS[group][0], cx + BAR_HALF, yb + OUT_TRACKS[group][1])
            elif group == "C":
                # ie leaves the array centre on Metal3
                kit.via(top, "Via1", cx - BAR_HALF, yb + LOCAL_TRACK[0], cx + BAR_HALF, yb + LOCAL_TRACK[1])
                kit.via(top, "Via2", cx - 1.0, yb + LOCAL_TRACK[0], cx + 1.0, yb + LOCAL_TRACK[1])
                kit.rect(top, "Metal3", cx - 1.0, yb + LOCAL_TRACK[0], cx + 1.0, riser_top)
                kit.pin(top, "Metal3", "ie", cx - 1.0, riser_top - 2.0, cx + 1.0, riser_top)

    # SUBSTRATE TIE
    ptap = kit.pcell("ptap1", w=f"{round(right, 3)}u", l="1u")
    top.add(gdstk.Reference(ptap, (0.0, -3.0)))
    kit.pin(top, "Metal1", "vss", 1.0, -2.92, 9.0, -2.08)

    # COMMON-GATE DEVICE M1
    # Two halves of 30 fingers in their own NWell on in, with ntap stripes between them.
    bx, by = right + 9.0, TIER + 8.6
    block_right = bx + 2 * 26.36
    kit.rect(top, "Metal1", bx - 1.5, by, block_right + 1.5, by + 4.0)
    kit.stack(top, "Metal1", "Metal3", bx - 1.0, by + 0.3, block_right + 1.0, by + 3.7)
    kit.rect(top, "Metal3", riser_x["in"][0], by + 0.3, bx, by + 3.7)
    for layer in ("NWell", "ThickGateOx"):
        kit.rect(top, layer, bx - 1.5, by + 3.5, block_right + 1.5, by + 25.5)
    for gap in range(3):
        gx = bx + 26.36 * gap
        top.add(gdstk.Reference(block_tap, (gx - 0.5, by + 4.5)))
        kit.rect(top, "Metal1", gx - 0.42, by + 2.0, gx + 0.42, by + 24.5)
    for part in range(2):
        x0 = bx + 1.33 + 26.36 * part
        transistor(top, half, x0, by + 4.5, 30, 0.4, 20.0, by + 4.0, by + 25.6, False)
        # wide source and drain strips over the active area for the pulse current
        for k in range(31):
            x = x0 + 0.15 + 0.78 * k
            kit.rect(top, "Metal1", x - 0.15, by + 4.5, x + 0.15, by + 24.5)
    gate_line(top, bx - 1.0, block_right + 1.0, by + 24.5)
    kit.rect(top, "Metal1", bx - 1.0, by + 25.6, block_right + 1.0, by + 29.6)
    kit.via(top, "Via1", bx - 1.0, by + 25.9, block_right + 1.0, by + 29.3)

    # PORTS
    kit.pin(top, "Metal3", "in", bx + 2.0, by + 0.3, bx + 6.0, by + 3.7)
    kit.pin(top, "Metal2", "drain", bx + 2.0, by + 25.9, bx + 6.0, by + 29.3)
    kit.pin(top, "Metal2", "gate", bx - 1.0, by + 24.67, bx + 3.0, by + 25.17)
    kit.pin(top, "Metal2", "vdd33", 2.0, BUS[0] + 0.3, 8.0, BUS[1] - 0.3)
    for net in ("vbp", "vbpc", "isub"):
        kit.pin(top, "Metal3", net, riser_x[net][0], riser_top - 2.0, riser_x[net][1], riser_top)

    kit.write(top, kit.ROOT / "build" / "layout" / "rgc.gds")


if __name__ == "__main__":
    main()
