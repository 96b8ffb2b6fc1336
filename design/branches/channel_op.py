"""Operating point of the whole channel on the bench board, with the mirror and timing TIA nodes."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

NODES = ["drain", "xmirror.vcnd", "xmirror.nd", "xmirror.nt", "vcn", "xmirror.vhv", "tin", "tout", "eout",
         "xtia_t.high", "in"]


def deck(corner, vtrim):
    probes = " ".join(f"v(xdut.{node})" if node not in ("in",) else "v(in)" for node in NODES)
    return ngspice.header(corner) + f"""
.param vtrim={vtrim} vth_t=0.75 vth_e=0.35
{ngspice.channel_netlist()}.control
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
