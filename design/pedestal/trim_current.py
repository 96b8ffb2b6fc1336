"""Trim-pin and supply currents of the whole channel with one or both supplies at zero, over the trim range."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

STATES = {"vdd33 at zero": (0, 1), "vdd12 at zero": (1, 0), "both at zero": (0, 0)}
TRIMS = [1.70, 1.95, 2.20]
VALUE = re.compile(r"^(\S+) = (\S+)$")


def deck(corner, scale33, scale12):
    setting = ngspice.CORNERS[corner]
    points = "\n".join(f"alter vtrim_src dc = {trim}\nop\nprint i(vtrim_src) i(vsup33) i(vsup12)" for trim in TRIMS)
    return "trim current\n" + ngspice.header(corner) + f"""
.param vtrim=1.95 vth_t=1.0 vth_e=0.35
{ngspice.channel_netlist()}
.options method=gear reltol=1e-4
.control
alter vsup33 dc = {scale33 * setting['vdd33']}
alter vsup12 dc = {scale12 * setting['vdd']}
{points}
.endc
.end
"""


def currents(log):
    """Pairs of (name, amperes) in the order the deck prints them."""
    found = []
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


# A supply current is positive into the source, so it is the current that the channel drives into that rail.
print("| corner | state | trim (V) | into the trim pin | into vdd33 | into vdd12 |")
print("|---|---|---|---|---|---|")
for corner in sys.argv[1:] or ["tt"]:
    for state, (scale33, scale12) in STATES.items():
        folder = ROOT / "build" / "pedestal" / "trim_current" / f"{corner}_{state.split()[0]}"
        values = currents(ngspice.run(deck(corner, scale33, scale12), folder))
        if len(values) != 3 * len(TRIMS):
            raise SystemExit(f"{folder}: {len(values)} currents printed, expected {3 * len(TRIMS)}")
        for index, trim in enumerate(TRIMS):
            pin, rail33, rail12 = (value for _, value in values[3 * index:3 * index + 3])
            print(f"| {corner} | {state} | {trim:.2f} | {-pin * 1e6:.3g} uA | {rail33 * 1e3:.3g} mA | {rail12 * 1e3:.3g} mA |")
