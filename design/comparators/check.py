#!/usr/bin/env python3
"""Block checks of comparator_t and comparator_e: trip points, hysteresis, delay and supply current."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kiesipm import ngspice  # noqa: E402

STDCELL = ngspice.KIT.parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LEVELS = {"comparator_t": 0.70, "comparator_e": 0.30}
OVERDRIVE = 0.010


def deck(cell, corner, netlist=None, level=None):
    level = level or LEVELS[cell]
    low, high = level - OVERDRIVE, level + OVERDRIVE
    slow_low, slow_high = level - 0.015, level + 0.015
    half = ngspice.CORNERS[corner]["vdd"] / 2
    return f"""{cell} block check at {corner}
{ngspice.header(corner)}
.include {STDCELL}
.include {netlist or ROOT / "cells" / (cell + ".spice")}
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vsupply vdd12 0 {{vdd}}
Ibias vdd12 ib 10u

* INPUTS
* A 15 mV/us triangle finds both trip points, then 10 mV overdrive steps give the delays.
Vthreshold threshold_source 0 {level}
Rthreshold threshold_source inn 1k
Vsignal signal_source 0 pwl(0 {slow_low} 2u {slow_high} 4u {slow_low} 5u {low} 6u {low} 6.001u {high} 7u {high} 7.001u {low} 8u {low})
Rsignal signal_source inp 1k

* DEVICE AND LOAD
Xdut inp inn out ib vdd12 0 {cell}
Xtdc tdc out vdd12 0 sg13g2_inv_1

.control
save v(inp) v(inn) v(out) i(Vsupply) v(signal_source)
tran 0.2n 8u
meas tran trip_up find v(inp) when v(out)={half} rise=1 from=0 to=2.2u
meas tran trip_down find v(inp) when v(out)={half} fall=1 from=2u to=4.5u
meas tran edge_in_rise when v(signal_source)={level} rise=1 from=5.9u
meas tran edge_out_rise when v(out)={half} rise=1 from=5.9u
meas tran edge_in_fall when v(signal_source)={level} fall=1 from=6.9u
meas tran edge_out_fall when v(out)={half} fall=1 from=6.9u
meas tran supply avg i(Vsupply) from=5.5u to=5.9u
let hysteresis_mv = (trip_up - trip_down) * 1000
let offset_mv = ((trip_up + trip_down) / 2 - {level}) * 1000
let delay_rise_ns = (edge_out_rise - edge_in_rise) * 1e9
let delay_fall_ns = (edge_out_fall - edge_in_fall) * 1e9
let current_ua = -supply * 1e6
print hysteresis_mv offset_mv delay_rise_ns delay_fall_ns current_ua
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=sorted(LEVELS), nargs="*", default=sorted(LEVELS))
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), nargs="*", default=["tt"])
    parser.add_argument("--netlist", help="a trial netlist of the cell in place of cells/CELL.spice")
    parser.add_argument("--level", type=float, help="input level in volts in place of the TIA baseline")
    options = parser.parse_args()
    print("| cell | corner | hysteresis (mV) | offset (mV) | rise delay (ns) | fall delay (ns) | current (uA) |")
    print("|---|---|---|---|---|---|---|")
    for cell in options.cell:
        for corner in options.corner:
            try:
                log = ngspice.run(deck(cell, corner, options.netlist, options.level), ROOT / "build" / "discriminators" / f"{cell}_{corner}")
            except RuntimeError:
                log = ""
            values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE))
            names = ["hysteresis_mv", "offset_mv", "delay_rise_ns", "delay_fall_ns", "current_ua"]
            row = " | ".join(f"{float(values[name]):.2f}" if name in values else "failed" for name in names)
            print(f"| {cell} | {corner} | {row} |")


if __name__ == "__main__":
    main()
