#!/usr/bin/env python3
"""Trade the width of M1 against Rz: Zin at ss_hot and loop margin at ss_cold with in at 2.20 V."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent

# width of M1 in um, length of Rz in um (rppd, 2 um wide)
VARIANTS = [(4800, 4.2), (3000, 4.2), (2400, 4.6), (1800, 5.1), (1200, 6.0)]


def variant(width, rz_length):
    folder = ROOT / "build" / "input" / "sweep" / f"m1_{width}_rz_{rz_length}"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("bias", "rgc", "aux_amp"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        if cell == "rgc":
            text = re.sub(r"^(XM1 drain gate in in sg13_hv_pmos) w=\S+ l=0.4u ng=\d+",
                          rf"\1 w={width}u l=0.4u ng={width // 20}", text, flags=re.M)
        if cell == "aux_amp":
            text = re.sub(r"^(XRz out lead vss rppd w=2u) l=\S+", rf"\1 l={rz_length}u", text, flags=re.M)
        (folder / f"{cell}.spice").write_text(text)
    return folder


def figure(folder, arguments, name):
    environment = dict(os.environ, INPUT_CELLS=str(folder))
    done = subprocess.run([sys.executable, str(HERE / "block.py"), *arguments], env=environment,
                          capture_output=True, text=True, check=True)
    for line in done.stdout.splitlines():
        if line.startswith(name):
            return float(line.split("=")[1])
    raise RuntimeError(f"{name} missing for {folder.name}")


def main():
    print("M1 width (um), Rz length (um), Zin at ss_hot (ohm), margin at ss_cold (deg)")
    for width, rz_length in VARIANTS:
        folder = variant(width, rz_length)
        impedance = figure(folder, ["zin", "--corner", "ss_hot"], "zin_max")
        margin = figure(folder, ["loop", "--corner", "ss_cold", "--vtrim", "2.2"], "margin")
        print(f"{width}, {rz_length}, {impedance:.1f}, {margin:.1f}")


if __name__ == "__main__":
    main()
