"""Correction range of the restorer alone at each corner, from a DC sweep of the timing output."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "restorer_range"
TIN_V = 0.69
VREF_V = 0.70
IB_UA = 10
ERROR_MV = 5

DECK = """restorer range
{header}
.include {cell}
Vdd vdd12 0 {{vdd}}
Iib 0 ib {ib}u
Vtin tin 0 {tin}
Vref vref 0 {vref}
Vtout tout 0 {vref}
Xr tin tout vref ib vdd12 0 restorer
.control
save all @n.xr.xms.nsg13_lv_pmos[ids] @n.xr.xmk.nsg13_lv_nmos[ids]
dc Vtout 0.5975 0.8025 0.0025
let into_tin = i(vtin) * 1e6
let source = @n.xr.xms.nsg13_lv_pmos[ids] * 1e6
let sink = @n.xr.xmk.nsg13_lv_nmos[ids] * 1e6
meas dc sink_end_ua find into_tin at=0.60
meas dc source_end_ua find into_tin at=0.80
meas dc sink_near_ua find into_tin at={low}
meas dc source_near_ua find into_tin at={high}
meas dc vc_high find v(xr.vc) at=0.60
meas dc vc_low find v(xr.vc) at=0.80
meas dc source_max_ua find source at=0.80
meas dc sink_ua find sink at=0.60
.endc
.end
"""

# SWEEP
# The ends of the sweep rail the preamplifier. Within a few millivolts of vref the integrator's pair
# shares its tail, which keeps vc higher, so the source end is also read at ERROR_MV.


def sweep(corner, cell=ROOT / "cells" / "restorer.spice"):
    deck = DECK.format(header=ngspice.header(corner), cell=cell, ib=IB_UA, tin=TIN_V, vref=VREF_V,
                       low=VREF_V - ERROR_MV / 1e3, high=VREF_V + ERROR_MV / 1e3)
    log = ngspice.run(deck, OUT / corner)
    figures = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                figures[parts[0]] = float(parts[2])
            except ValueError:
                pass
    return figures


if __name__ == "__main__":
    arguments = sys.argv[1:]
    cell = ROOT / "cells" / "restorer.spice"
    if arguments and arguments[0].endswith(".spice"):
        cell = pathlib.Path(arguments.pop(0)).resolve()
    corners = arguments or list(ngspice.CORNERS)
    print(f"{'corner':8} {'sink end':>9} {'source end':>10} {'at -5 mV':>9} {'at +5 mV':>9}"
          f" {'vc high':>8} {'vc low':>7} {'source':>7} {'sink':>6}")
    for corner in corners:
        figure = sweep(corner, cell)
        print(f"{corner:8} {figure['sink_end_ua']:9.1f} {figure['source_end_ua']:10.1f}"
              f" {figure['sink_near_ua']:9.1f} {figure['source_near_ua']:9.1f}"
              f" {figure['vc_high']:8.3f} {figure['vc_low']:7.3f}"
              f" {figure['source_max_ua']:7.1f} {figure['sink_ua']:6.1f}")
