"""Power-up of the mirror and the timing TIA from zero supplies, with the bias and the input stage as ramped sources."""

import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

# RAMPS
# Both cases of the start-up testbench: vdd33 and vdd12 together over 1 us, and vdd33 over 10 us with
# vdd12 starting 1 us late. The bench currents turn on with their supplies and lose compliance near the rail.
CASES = {
    "fast": ("0 0 1u {vdd33}", "0 0 1u {vdd}"),
    "slow": ("0 0 10u {vdd33}", "0 0 1u 0 11u {vdd}"),
}


def hv_source(node, current):
    on = "min(1, max(0, (v(vdd33) - 1.2) / 1.0))"
    room = f"min(1, max(0, (v(vdd33) - v({node})) / 0.3))"
    return f"I = {current} * {on} * {room}"


def lv_source(node, current):
    on = "min(1, max(0, (v(vdd12) - 0.6) / 0.3))"
    room = f"min(1, max(0, (v(vdd12) - v({node})) / 0.25))"
    return f"I = {current} * {on} * {room}"


def deck(corner, case):
    ramp33, ramp12 = CASES[case]
    return ngspice.header(corner) + f"""
.include {ROOT}/cells/mirror.spice
.include {ROOT}/cells/tia_timing.spice
Vsup33 vdd33 0 pwl({ramp33})
Vsup12 vdd12 0 pwl({ramp12})
Vref_t vref_t 0 0.70
Bvac vac 0 V = min(1.8, 0.6 * v(vdd33))
Bidle vdd33 drain {hv_source("drain", "0.6m")}
Bsub vdd33 tin {hv_source("tin", "0.6m")}
Bac vdd33 eac {hv_source("eac", "24u")}
Bib_hv vdd33 ib_hv {hv_source("ib_hv", "10u")}
Bib_tt vdd12 ib_tt {lv_source("ib_tt", "10u")}
Xmirror drain tin eac ein ib_hv vac 0 mirror
Xtia_t tin vref_t tout ib_tt vdd12 0 tia_timing
Xw_drain drain 0 cparasitic c=150f
Xw_tin tin 0 cparasitic c=60f
Xeout ein 0 cap_cmim w=20u l=20u
.options method=gear reltol=1e-4
.control
tran 10n 25u 0 10n
wrdata powerup.txt v(tin) v(tout) v(drain) v(xmirror.nd) v(xmirror.vhv) v(vdd12) v(xtia_t.high)
.endc
.end
"""


for corner in sys.argv[1:] or ["ss_cold"]:
    for case in CASES:
        folder = ROOT / "build" / "branches" / f"powerup_{corner}_{case}"
        ngspice.run(deck(corner, case), folder)
        data = numpy.loadtxt(folder / "powerup.txt")
        time, tin = data[:, 0], data[:, 1]
        peak = numpy.argmax(tin)
        end = data[-1, 1::2]
        print(f"{corner} {case}: timing input peak {tin[peak]:.3f} V at {time[peak] * 1e6:.2f} us,"
              f" at the end tin {end[0]:.3f} V, tout {end[1]:.3f} V, drain {end[2]:.3f} V, nd {end[3]:.3f} V, vhv {end[4]:.3f} V,"
              f" highest drain {data[:, 5].max():.3f} V")
