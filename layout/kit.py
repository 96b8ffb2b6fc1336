import hashlib
import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KLAYOUT_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS
# (layer, datatype) of the kit's layer map
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = 2
TEXT = 25

# VIA RULES
# cut size, cut space and the enclosure the metal below and above keep around the cut (um)
VIA_RULE = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.1),
}


def pcell(name, **params):
    """The kit's PCell, drawn by KLayout in its own process and read back without its labels."""
    text = json.dumps(params, sort_keys=True)
    key = f"{name}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"
    path = BUILD / "pcells" / f"{key}.gds"
    if not path.exists():
        # Cells are drawn in parallel, so each PCell is written aside and moved into place whole,
        # and the kit's PCell library, which writes its preprocessed modules to the temporary
        # folder under fixed names, gets a folder of its own.
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.gds")
        scratch = BUILD / "tmp" / str(os.getpid())
        scratch.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), PCELL_NAME=name, PCELL_PARAMS=text,
                   PCELL_OUT=str(partial), PYTHONPYCACHEPREFIX=str(BUILD / "pycache"), TMPDIR=str(scratch))
        subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).parent / "pcell_klayout.py")],
                       env=env, check=True, stdout=subprocess.DEVNULL)
        os.replace(partial, path)
    cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == "device")
    cell.name = key
    for label in list(cell.labels):
        cell.remove(label)
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def via(cell, name, x0, y0, x1, y1):
    """An array of cuts of one via layer filling the box, with the metals on both sides."""
    size, space, enclosure = VIA_RULE[name]
    below, above = METALS[VIAS.index(name)], METALS[VIAS.index(name) + 1]
    rect(cell, below, x0, y0, x1, y1)
    rect(cell, above, x0, y0, x1, y1)
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * enclosure - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - 2 * enclosure - size) / pitch + 1e-9) + 1)
    pitch_y = pitch
    if nx > 3 and ny > 3 and name != "TopVia1":
        # V1.b1 to V4.b1: an array over 3 by 3 cuts needs 0.29 um of space in one direction
        pitch_y = size + 0.29
        ny = max(1, int((y1 - y0 - 2 * enclosure - size) / pitch_y + 1e-9) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch_y - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = _grid(sx + i * pitch), _grid(sy + j * pitch_y)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Vias from metal bottom up to metal top over one box."""
    for name in VIAS[METALS.index(bottom):METALS.index(top)]:
        via(cell, name, x0, y0, x1, y1)


def pin(cell, layer, net, x0, y0, x1, y1):
    """A port: metal, its pin shape and its label, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    number = LAYER[layer][0]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), number, PIN))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT))


def _grid(value, step=0.005):
    return round(value / step) * step


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
