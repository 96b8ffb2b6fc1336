"""Operating point of the whole channel on the bench board, with the mirror and timing TIA nodes."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

NODES = ["drain", "xmirror.vcnd", "xmirror.nd", "xmirror.nt", "vcn", "xmirror.vhv", "tin", "tout", "eout",
         "xtia_t.high", "in"]

# Kit inverter as the TDC input, copied here because the channel cells do not include it.
INVERTER = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1
"""


def deck(corner, vtrim):
    cells = "".join(f".include {path}\n" for path in sorted((ROOT / "cells").glob("*.spice")))
    probes = " ".join(f"v(xdut.{node})" if node not in ("in",) else "v(in)" for node in NODES)
    return ngspice.header(corner) + f"""
.param vtrim={vtrim} vth_t=0.75 vth_e=0.35
.include {ROOT}/benches/board.spice
.include {ROOT}/benches/sensor.spice
{cells}{INVERTER}
.control
op
print {probes} v.xdut.vprobe_tcopy#branch
.endc
.end
"""


for corner in sys.argv[1:] or ["tt"]:
    log = ngspice.run(deck(corner, 1.95), ROOT / "build" / "branches" / f"channel_op_{corner}")
    print(corner)
    for line in log.splitlines():
        if line.startswith(("v(", "i(")):
            print("  " + line)
