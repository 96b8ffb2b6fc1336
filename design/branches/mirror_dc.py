"""DC transfer of the mirror: both copies against the input current, and the node voltages."""

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kiesipm import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[2]
NODES = ["min", "x1.nd", "x1.nt", "x1.ne", "x1.nec", "x1.vhv"]


def deck(corner):
    return ngspice.header(corner) + f"""
.include {ROOT}/cells/mirror.spice
Iin 0 min 0.6m
Vtout tout 0 0.7
Veac eac 0 1.6
Veout eout 0 0.3
Vvac vac 0 1.8
Iibhv 0 ibhv 10u
X1 min tout eac eout ibhv vac 0 mirror
.control
dc Iin 0.3m 3m 0.05m
wrdata mirror_dc.txt i(Vtout) i(Veac) {" ".join(f"v({node})" for node in NODES)}
.endc
.end
"""


def report(corner, data):
    current = data[:, 0]
    timing, energy = -data[:, 1], -data[:, 3]
    span = (current >= 0.6e-3 - 1e-9) & (current <= 2.9e-3 + 1e-9)
    idle = numpy.argmin(abs(current - 0.6e-3))
    for name, copy in (("timing", timing), ("energy", energy)):
        slope, offset = numpy.polyfit(current[span], copy[span], 1)
        residual = copy[span] - (slope * current[span] + offset)
        print(f"{corner} {name}: ratio at 0.6 mA {copy[idle] / current[idle]:.5f}, gain {slope:.5f},"
              f" INL {100 * abs(residual).max() / copy[span].max():.4f} %")


for corner in sys.argv[1:] or ["tt"]:
    folder = ROOT / "build" / "branches" / f"mirror_dc_{corner}"
    ngspice.run(deck(corner), folder)
    data = numpy.loadtxt(folder / "mirror_dc.txt")
    report(corner, data)
    print("  input    " + " ".join(f"{node.removeprefix('x1.'):>7s}" for node in NODES))
    for row in data[::6]:
        print(f"{row[0] * 1e3:5.2f} mA  " + " ".join(f"{value:7.4f}" for value in row[5::2]))
