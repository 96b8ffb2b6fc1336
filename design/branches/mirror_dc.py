"""DC transfer of the mirror: both copies against the input current, and the node voltages."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kiesipm import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]


def deck(corner, hold=None):
    # A pulse is far shorter than the servo, so its transfer is the sweep with vcnd held at idle.
    held = f"Vhold x1.vcnd 0 {hold}\n" if hold is not None else ""
    return ngspice.header(corner) + f"""
.include {ROOT}/cells/mirror.spice
Vsup33 vdd33 0 {{vdd33}}
Iin 0 min 0.6m
Vtout tout 0 0.7
Veac eac 0 1.6
Veout eout 0 0.3
Vvac vac 0 1.8
Iib 0 ib 10u
Iibhv 0 ibhv 10u
X1 min tout eac eout vcn ib ibhv vac 0 mirror
{held}.control
dc Iin 0.3m 3m 0.05m
wrdata mirror_dc.txt i(Vtout) i(Veac) v(min) v(x1.nd) v(x1.nt) v(vcn) v(x1.vhv) v(x1.nec) v(x1.ne) v(x1.vcnd)
.endc
.end
"""


def sweep(corner, hold=None):
    folder = ROOT / "build" / "branches" / f"mirror_dc_{corner}{'_held' if hold is not None else ''}"
    ngspice.run(deck(corner, hold), folder)
    data = numpy.loadtxt(folder / "mirror_dc.txt")
    return data[numpy.argmin(abs(data[:, 0] - 0.6e-3)), -1], data


def report(corner, label, data):
    current = data[:, 0]
    timing, energy = -data[:, 1], -data[:, 3]
    span = (current >= 0.6e-3 - 1e-9) & (current <= 2.9e-3 + 1e-9)
    idle = numpy.argmin(abs(current - 0.6e-3))
    for name, copy in (("timing", timing), ("energy", energy)):
        slope, offset = numpy.polyfit(current[span], copy[span], 1)
        residual = copy[span] - (slope * current[span] + offset)
        print(f"{corner} {label} {name}: ratio at 0.6 mA {copy[idle] / current[idle]:.5f}, gain {slope:.5f},"
              f" INL {100 * abs(residual).max() / copy[span].max():.4f} %")


for corner in sys.argv[1:] or ["tt"]:
    vcnd, data = sweep(corner)
    report(corner, "servo", data)
    _, held = sweep(corner, vcnd)
    report(corner, "held", held)
    print("  input    min     nd      nt      vcn     vhv     nec     ne      vcnd")
    for row in held[::6]:
        print(f"{row[0] * 1e3:5.2f} mA  " + " ".join(f"{value:7.4f}" for value in row[5::2]))
