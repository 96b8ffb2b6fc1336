"""Lowest timing TIA input and energy peak in the whole channel during one large charge."""

import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice


def deck(corner, charge):
    return ngspice.header(corner) + f"""
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
{ngspice.channel_netlist()}Xq cathode junction charge q={charge} t0=2u
.options method=gear reltol=1e-4
.control
save xdut.tin xdut.tout xdut.drain xdut.xmirror.nd
tran 0.1n 2.4u 1.95u
wrdata dip.txt v(xdut.tin) v(xdut.tout) v(xdut.drain) v(xdut.xmirror.nd)
.endc
.end
"""


charge = float(sys.argv[1]) if len(sys.argv) > 1 else 100e-12
for corner in sys.argv[2:] or ["tt"]:
    folder = ROOT / "build" / "branches" / f"input_dip_{corner}_{charge * 1e12:g}p"
    ngspice.run(deck(corner, charge), folder)
    data = numpy.loadtxt(folder / "dip.txt")
    time, tin = data[:, 0], data[:, 1]
    idle = data[0, 1::2]
    low = numpy.argmin(tin)
    below = time[tin < 0.6]
    span = (below[-1] - below[0]) * 1e9 if below.size else 0.0
    print(f"{corner} {charge * 1e12:g} pC: tin idle {idle[0]:.3f} V, lowest {tin[low]:.3f} V at {(time[low] - 2e-6) * 1e9:.1f} ns,"
          f" below 0.6 V for {span:.1f} ns, mirror input up to {data[:, 5].max():.3f} V, unit gates up to {data[:, 7].max():.3f} V,"
          f" tout after 300 ns {numpy.interp(2.3e-6, time, data[:, 3]) - idle[1]:+.4f} V")
