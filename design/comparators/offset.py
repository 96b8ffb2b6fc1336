#!/usr/bin/env python3
"""Input offset of comparator_t and comparator_e over fixed-seed mismatch samples at tt."""

import argparse
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kiesipm import ngspice  # noqa: E402

from check import LEVELS, STDCELL  # noqa: E402

SPAN = 0.015
STEP = 0.0001


def netlist(cell, only, path=None):
    """The cell, with mismatch switched off in every device whose name does not match `only`."""
    lines = pathlib.Path(path or ROOT / "cells" / (cell + ".spice")).read_text().splitlines()
    if only:
        pattern = re.compile(only, re.IGNORECASE)
        lines = [line.split(";")[0].rstrip() + " mm_ok=0" if line.startswith("X") and not pattern.match(line.split()[0])
                 else line for line in lines]
    return "\n".join(lines)


def deck(cell, seed, only=None, path=None):
    level = LEVELS[cell]
    header = ngspice.header("tt").replace("mos_tt", "mos_tt_mismatch")
    half = ngspice.CORNERS["tt"]["vdd"] / 2
    return f"""{cell} offset, mismatch seed {seed}
{header}
.include {STDCELL}
{netlist(cell, only, path)}
.option seed={seed}

Vsupply vdd12 0 {{vdd}}
Ibias vdd12 ib 10u
Vthreshold inn 0 {level}
Vsignal inp 0 {level}
Xdut inp inn out ib vdd12 0 {cell}
Xtdc tdc out vdd12 0 sg13g2_inv_1

.control
save v(out)
* Both directions of a DC sweep, each starting from the previous point, trace the hysteresis.
dc vsignal {level - SPAN} {level + SPAN} {STEP}
meas dc trip_up when v(out)={half} rise=1
set up = "$&trip_up"
dc vsignal {level + SPAN} {level - SPAN} {-STEP}
meas dc trip_down when v(out)={half} fall=1
let trip_up = $up
let offset_mv = ((trip_up + trip_down) / 2 - {level}) * 1000
let hysteresis_mv = (trip_up - trip_down) * 1000
print offset_mv hysteresis_mv
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=sorted(LEVELS), nargs="*", default=sorted(LEVELS))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--netlist", help="a trial netlist of the cell in place of cells/CELL.spice")
    parser.add_argument("--only", help="regular expression of the devices that keep their mismatch")
    options = parser.parse_args()
    print("| cell | samples | mean offset (mV) | offset sigma (mV) | hysteresis range (mV) |")
    print("|---|---|---|---|---|")
    for cell in options.cell:
        offsets, hystereses = [], []
        for seed in range(1, options.samples + 1):
            folder = ROOT / "build" / "discriminators" / f"{cell}_seed{seed}"
            log = ngspice.run(deck(cell, seed, options.only, options.netlist), folder)
            values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE))
            offsets.append(float(values["offset_mv"]))
            hystereses.append(float(values["hysteresis_mv"]))
        print(f"| {cell} {options.only or ''} | {len(offsets)} | {statistics.mean(offsets):.2f} | {statistics.stdev(offsets):.2f} "
              f"| {min(hystereses):.2f} to {max(hystereses):.2f} |")


if __name__ == "__main__":
    main()
