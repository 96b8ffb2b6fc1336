"""Operating point of the whole channel on the bench board, with the mirror and timing TIA nodes."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

NODES = ["drain", "xmirror.nd", "xmirror.nt", "xmirror.ne", "xmirror.vhv", "tin", "tout", "eout",
         "xtia_t.high", "in", "vtrim_f", "xrestorer.vc", "xrestorer.fa", "xrestorer.fb", "xrestorer.tail2",
         "xrestorer.ss", "xrestorer.por", "xpedestal.x", "xpedestal.ncg", "xpedestal.gf"]


def deck(corner, vtrim):
    probes = " ".join(f"v(xdut.{node})" if node not in ("in",) else "v(in)" for node in NODES)
    return ngspice.header(corner) + f"""
.param vtrim={vtrim} vth_t=0.75 vth_e=0.35
{ngspice.channel_netlist()}.control
op
print {probes} v.xdut.vprobe_tcopy#branch
print @n.xdut.xrestorer.xmk.nsg13_lv_nmos[ids] @n.xdut.xrestorer.xms.nsg13_lv_pmos[ids] @n.xdut.xrestorer.xmt2a.nsg13_lv_nmos[ids] @n.xdut.xrestorer.xmt1.nsg13_lv_nmos[ids] @n.xdut.xrestorer.xmfa.nsg13_lv_pmos[ids]
print @n.xdut.xpedestal.xmout.nsg13_lv_pmos[ids] @n.xdut.xpedestal.xmcomp.nsg13_lv_nmos[ids] @n.xdut.xpedestal.xmi0.nsg13_lv_nmos[ids]
.endc
.end
"""


for corner in sys.argv[1:] or ["tt"]:
    log = ngspice.run(deck(corner, 1.95), ROOT / "build" / "branches" / f"channel_op_{corner}")
    print(corner)
    for line in log.splitlines():
        if line.startswith(("v(", "i(", "@")):
            print("  " + line)
