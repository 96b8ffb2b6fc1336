#!/usr/bin/env python3
"""Timing noise of the whole channel, from a copy of the snr bench, with the largest contributors."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kiesipm import ngspice  # noqa: E402

INPUT_CELLS = ["bias", "aux_amp", "rgc"]
OTHER_CELLS = ["mirror", "pedestal", "restorer", "tia_timing", "tia_energy", "comparator_t", "comparator_e", "channel"]
INVERTER = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def cells_folder():
    return pathlib.Path(os.environ.get("INPUT_CELLS", ROOT / "cells"))


def deck(corner):
    bench = (ROOT / "benches" / "snr.sp").read_text()
    bench = bench.replace(".include benches/", f".include {ROOT}/benches/")
    cells = [f".include {cells_folder()}/{cell}.spice" for cell in INPUT_CELLS]
    cells += [f".include {ROOT}/cells/{cell}.spice" for cell in OTHER_CELLS]
    cells.append(f".include {INVERTER}")
    bench = bench.replace(".include cells/channel.spice", "\n".join(cells))
    title, rest = bench.split("\n", 1)

    # Per-device totals land in the noise2 plot once a summary interval is given.
    rest = re.sub(r"^(noise v\(xdut\.tout\) vcathode dec 20 10k 1g)$", r"\1 1000", rest, flags=re.M)
    summary = "setplot noise2\nset filetype=ascii\nwrite totals.raw\nsetplot noise1\n"
    rest = rest.replace("print noise_mv\n", "print noise_mv\n" + summary)
    return f"{title}\n{ngspice.header(corner)}.option method=gear reltol=1e-4\n{rest}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--top", type=int, default=16)
    options = parser.parse_args()
    folder = ROOT / "build" / "input" / "snr" / f"{cells_folder().name}_{options.corner}"
    log = ngspice.run(deck(options.corner), folder)
    for line in log.splitlines():
        if line.startswith(("noise_mv", "peak_mv", "snr_db")):
            print(line)

    # CONTRIBUTORS
    # Only whole-device totals are listed, and instances of a split device are summed.
    skip = re.compile(rf"_({ngspice.NOISE_PARTS})$")
    groups = {}
    for name, value in dict(ngspice.noise_totals(folder / "totals.raw")).items():
        if not name.startswith("onoise_total_") or skip.search(name):
            continue
        key = re.sub(r"(\.xm\w+?_[pn])\d+\.", r"\1.", name[len("onoise_total_"):])
        groups[key] = groups.get(key, 0.0) + value ** 2
    for key, power in sorted(groups.items(), key=lambda item: -item[1])[:options.top]:
        print(f"{key:50s} {power ** 0.5 * 1e3:6.3f} mV")


if __name__ == "__main__":
    main()
