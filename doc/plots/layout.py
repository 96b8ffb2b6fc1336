import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
ROWS = [["rgc", "aux_amp", "mirror", "bias", "pedestal"],
        ["tia_timing", "restorer", "tia_energy", "comparator_t", "comparator_e"]]
GAP = 30.0

# LAYERS
# (layer, datatype): colour, drawn bottom first
LAYERS = {
    (31, 0): "#f2e6c9",   # NWell
    (1, 0): "#7fbf7f",    # Activ
    (5, 0): "#d94c4c",    # GatPoly
    (8, 0): "#5b7fbf",    # Metal1
    (10, 0): "#b07fd0",   # Metal2
    (30, 0): "#4cb3b3",   # Metal3
    (50, 0): "#c9a227",   # Metal4
    (126, 0): "#9a9a9a",  # TopMetal1
}


def draw(axes, name, x, y):
    library = gdstk.read_gds(str(ROOT / "build" / "layout" / f"{name}.gds"))
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    flat = top.copy(name + "_flat").flatten()
    for (layer, datatype), colour in LAYERS.items():
        shapes = [polygon.points - (x0 - x, y0 - y) for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            alpha = 0.35 if layer == 126 else 0.8
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.text(x + (x1 - x0) / 2, y + (y1 - y0) + 6, f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um",
              ha="center", va="bottom", fontsize=6)
    return x1 - x0, y1 - y0


def main(target):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=110)
    y, width = 0.0, 0.0
    for row in reversed(ROWS):
        x, height = 0.0, 0.0
        for name in row:
            cell_width, cell_height = draw(axes, name, x, y)
            x += cell_width + GAP
            height = max(height, cell_height)
        width = max(width, x)
        y += height + 3 * GAP
    axes.set_xlim(-5, width)
    axes.set_ylim(-5, y)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "layout.png")
