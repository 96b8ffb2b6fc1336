#!/usr/bin/env python3
"""Size the common-gate input device: gm and gate capacitance at IB = 600 uA."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kiesipm import ngspice  # noqa: E402

WIDTHS_UM = [1200, 1800, 2400, 3600, 4800]
LENGTH_UM = 0.4
FINGER_UM = 10


def deck(corner, width):
    name = "@n.xm1.nsg13_hv_pmos"
    return f"""M1 sizing W={width}u at {corner}
{ngspice.header(corner)}
XM1 d d s s sg13_hv_pmos w={width}u l={LENGTH_UM}u ng={int(width // FINGER_UM)}
Vs s 0 2.0
Isink d 0 600u
.control
save {name}[gm] {name}[cgg] {name}[ids] {name}[vdss] v(d)
op
print {name}[gm] {name}[cgg] v(d) {name}[vdss]
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt", "ss_hot"]
    for corner in corners:
        for width in WIDTHS_UM:
            folder = ROOT / "build" / "input" / "m1" / f"{corner}_{width}"
            log = ngspice.run(deck(corner, width), folder)
            values = [line.split("=")[-1].strip() for line in log.splitlines() if " = " in line]
            print(corner, width, values)


if __name__ == "__main__":
    main()
