"""Noise, loading, supply rejection, loop step and power-up of the restorer alone at each corner."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "restorer_block"
RT_OHM = 20e3
NEED_UA = 6.3
VREF_V = 0.70
BAND_HZ = (1e6, 50e6)

# TIMING TIA STAND-IN
# The timing output is vref less RT times the net current into tin, with the copy offset NEED_UA
# that the restorer must cancel. The start-up case clips it to the rails as the real TIA would.
LOOP = f"""Vtin tin 0 0.69 {{ac_tin}}
Vref vref 0 {VREF_V} {{ac_ref}}
Vmid mid 0 {VREF_V + RT_OHM * NEED_UA * 1e-6}
Htout tout mid Vtin -{RT_OHM}
Xr tin tout vref ib vdd12 0 restorer
"""
CLIPPED = f"""Vtin tin 0 0.69
Vref vref 0 {VREF_V}
Vmid mid 0 {VREF_V + RT_OHM * NEED_UA * 1e-6}
Btout tout 0 V = min(max(v(mid) - {RT_OHM}*i(vtin), 0.05), v(vdd12) - 0.1)
Xr tin tout vref ib vdd12 0 restorer
"""


def deck(corner, cell, supply, circuit, control):
    return f"""restorer block
{ngspice.header(corner)}
.include {cell}
{supply}
{circuit}
.control
{control}
.endc
.end
"""


def columns(path):
    return [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]


def noise(corner, cell):
    """Output noise current in the band, conductance and capacitance at tin, idle supply current."""
    folder = OUT / corner / "noise"
    steady = "Vdd vdd12 0 {vdd}\nIib 0 ib 10u"
    control = f"""op
let supply_ua = -i(vdd) * 1e6
print supply_ua
noise v(tout) Vref dec 20 100k 100Meg
setplot noise1
let in_pa = onoise_spectrum / {RT_OHM} * 1e12
wrdata spectrum.txt in_pa
setplot const
alter Vref ac 0
alter Vtin ac 1
ac lin 1 1Meg 1Meg
let g_us = abs(real(i(vtin))) * 1e6
let c_ff = abs(imag(i(vtin))) / (2 * 3.14159 * 1e6) * 1e15
print g_us c_ff"""
    circuit = LOOP.format(ac_tin="ac 0", ac_ref="ac 1")
    log = ngspice.run(deck(corner, cell, steady, circuit, control), folder)
    figures = {line.split()[0]: float(line.split()[2]) for line in log.splitlines()
               if line.startswith(("supply_ua =", "g_us =", "c_ff ="))}
    band = [row[1] for row in columns(folder / "spectrum.txt") if BAND_HZ[0] <= row[0] <= BAND_HZ[1]]
    figures["noise_pa"] = max(band)
    return figures


def rejection(corner, cell):
    """Current into tin per millivolt on vdd12, worst from 1 MHz to 50 MHz."""
    folder = OUT / corner / "rejection"
    supply = "Vdd vdd12 0 {vdd} ac 1\nIib 0 ib 10u"
    control = "ac dec 10 1Meg 50Meg\nlet ua_per_mv = abs(i(vtin)) * 1e3\nwrdata rejection.txt ua_per_mv"
    ngspice.run(deck(corner, cell, supply, LOOP.format(ac_tin="", ac_ref=""), control), folder)
    return {"supply_ua_per_mv": max(row[1] for row in columns(folder / "rejection.txt"))}


def step(corner, cell):
    """Time for a 2 mV step of the timing output (0.1 uA more need) to fall to 1/e."""
    folder = OUT / corner / "step"
    level = VREF_V + RT_OHM * NEED_UA * 1e-6
    circuit = LOOP.format(ac_tin="", ac_ref="").replace(
        f"Vmid mid 0 {level}", f"Vmid mid 0 pwl(0 {level} 5u {level} 5.01u {level + RT_OHM * 0.1e-6})")
    control = "tran 10n 40u\nwrdata step.txt v(tout)"
    ngspice.run(deck(corner, cell, "Vdd vdd12 0 {vdd}\nIib 0 ib 10u", circuit, control), folder)
    rows = columns(folder / "step.txt")
    before = [row[1] for row in rows if 4e-6 < row[0] < 5e-6]
    after = [(row[0], row[1] - sum(before) / len(before)) for row in rows if row[0] > 5.02e-6]
    crossing = next(time for time, value in after if abs(value) < abs(after[0][1]) / math.e)
    return {"step_us": (crossing - 5.01e-6) * 1e6}


def power_up(corner, cell):
    """Last time the timing output is more than 1 mV from its final level after vdd12 and ib ramp over 1 us."""
    folder = OUT / corner / "power_up"
    supply = "Vdd vdd12 0 pwl(0 0 1u {vdd})\nIib 0 ib pwl(0 0 1u 10u)"
    control = "tran 20n 80u uic\nwrdata power_up.txt v(tout)"
    ngspice.run(deck(corner, cell, supply, CLIPPED, control), folder)
    rows = columns(folder / "power_up.txt")
    final = rows[-1][1]
    late = [row[0] for row in rows if abs(row[1] - final) > 1e-3]
    settled = [row[1] for row in rows if row[0] > 2e-6]
    return {"settle_us": late[-1] * 1e6 if late else 0.0, "final_mv": final * 1e3,
            "low_mv": min(settled) * 1e3, "high_mv": max(settled) * 1e3}


if __name__ == "__main__":
    arguments = sys.argv[1:]
    cell = ROOT / "cells" / "restorer.spice"
    if arguments and arguments[0].endswith(".spice"):
        cell = pathlib.Path(arguments.pop(0)).resolve()
    corners = arguments or list(ngspice.CORNERS)
    print(f"{'corner':8} {'noise pA':>8} {'g uS':>5} {'c fF':>5} {'supply uA':>9} {'uA/mV':>6}"
          f" {'step us':>7} {'settle us':>9} {'final mV':>8} {'after 2 us, mV':>15}")
    for corner in corners:
        figure = {**noise(corner, cell), **rejection(corner, cell), **step(corner, cell), **power_up(corner, cell)}
        print(f"{corner:8} {figure['noise_pa']:8.2f} {figure['g_us']:5.2f} {figure['c_ff']:5.0f}"
              f" {figure['supply_ua']:9.1f} {figure['supply_ua_per_mv']:6.3f} {figure['step_us']:7.2f}"
              f" {figure['settle_us']:9.1f} {figure['final_mv']:8.1f}"
              f" {figure['low_mv']:7.0f}..{figure['high_mv']:.0f}")
