import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["rgc", "aux_amp", "mirror"]
GAP = 20.0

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


def main(target):
    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=110)
    offset = 0.0
    for name in CELLS:
        library = gdstk.read_gds(str(ROOT / "build" / "layout" / f"{name}.gds"))
        top = library.top_level()[0]
        (x0, y0), (x1, y1) = top.bounding_box()
        flat = top.copy(name + "_flat").flatten()
        for (layer, datatype), colour in LAYERS.items():
            shapes = [polygon.points - (x0 - offset, y0) for polygon in flat.polygons
                      if polygon.layer == layer and polygon.datatype == datatype]
            if shapes:
                alpha = 0.35 if layer == 126 else 0.8
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.text(offset + (x1 - x0) / 2, (y1 - y0) + 8, f"{name}  {x1 - x0:.0f} x {y1 - y0:.0f} um",
                  ha="center", fontsize=8)
        offset += (x1 - x0) + GAP
    axes.set_xlim(-5, offset)
    axes.set_ylim(-5, 340)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_yticks([])
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "core.png")
