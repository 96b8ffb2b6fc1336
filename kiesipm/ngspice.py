"""Plain ngspice runs on the IHP SG13G2 models, for design scripts outside sign-off."""

import os
import pathlib
import subprocess

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# CORNERS
# Process, temperature and supplies, as the specification's corner table has them.
CORNERS = {
    "tt": {"process": "tt", "temp": 27, "vdd": 1.2, "vdd33": 3.3, "passive": "typ"},
    "ss_hot": {"process": "ss", "temp": 85, "vdd": 1.08, "vdd33": 2.97, "passive": "wcs"},
    "ss_cold": {"process": "ss", "temp": -20, "vdd": 1.08, "vdd33": 2.97, "passive": "wcs"},
    "ff_cold": {"process": "ff", "temp": -20, "vdd": 1.32, "vdd33": 3.63, "passive": "bcs"},
    "ff_hot": {"process": "ff", "temp": 85, "vdd": 1.08, "vdd33": 2.97, "passive": "wcs"},
}


def header(corner):
    setting = CORNERS[corner]
    folder = KIT / "models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{setting['process']}",
             f".lib {folder}/cornerMOShv.lib mos_{setting['process']}",
             f".lib {folder}/cornerRES.lib res_{setting['passive']}",
             f".lib {folder}/cornerCAP.lib cap_{setting['passive']}",
             f".temp {setting['temp']}",
             f".param vdd={setting['vdd']} vdd33={setting['vdd33']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one deck in its own folder on one thread; return the log text, raising on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return log


def channel_netlist(skip=()):
    """Bench board, sensor, every cell and the kit's standard cells, as .include lines for a whole-channel deck."""
    root = pathlib.Path(__file__).resolve().parents[1]
    stdcells = KIT.parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    paths = [root / "benches" / "board.spice", root / "benches" / "sensor.spice"]
    paths += [path for path in sorted((root / "cells").glob("*.spice")) if path.stem not in skip]
    return "".join(f".include {path}\n" for path in paths + [stdcells])


# NOISE TERMS
# Suffixes of the per-term entries in ngspice's noise summary; the entry without one is the whole
# device, which ngspice sometimes fills with an input-referred figure.
NOISE_PARTS = "body|end|flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|1overf|thermal"


def noise_totals(path):
    """Name and value of every vector of an ASCII raw file of ngspice's noise summary, duplicates kept."""
    text = pathlib.Path(path).read_text().split("\n")
    count = int(next(line for line in text if line.startswith("No. Variables")).split(":")[1])
    start = text.index("Variables:")
    names = [text[start + 1 + index].split()[1].removeprefix("v(").removesuffix(")") for index in range(count)]
    values = " ".join(text[text.index("Values:") + 1:]).split()[1:count + 1]
    return list(zip(names, (float(value) for value in values)))
