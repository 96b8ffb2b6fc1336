"""Timing SNR at 100 fC on the whole channel against the timing TIA's Cout and CT, as the snr testbench measures it."""

import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice


def side(capacitance):
    return f"{round(math.sqrt(capacitance / 1.5e-15) * 10) / 10:g}u"


def timing_tia(cout, ct):
    text = (ROOT / "cells" / "tia_timing.spice").read_text()
    # Cout is two equal MIMs, each under the PDK's area limit.
    text = re.sub(r"^(XCout\d) out vss cap_cmim w=\S+ l=\S+", lambda match: f"{match.group(1)} out vss cap_cmim w={side(cout / 2)} l={side(cout / 2)}", text, flags=re.M)
    return re.sub(r"^XCt out in cap_cmim w=\S+ l=\S+", f"XCt out in cap_cmim w={side(ct)} l={side(ct)}", text, flags=re.M)


def run(corner, cout, ct):
    folder = ROOT / "build" / "branches" / f"snr_{corner}_{cout * 1e12:g}p_{ct * 1e12:g}p"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tia_timing.spice").write_text(timing_tia(cout, ct))
    deck = ngspice.header(corner) + f"""
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
{ngspice.channel_netlist(skip=("tia_timing",))}.include {folder}/tia_timing.spice
Xq cathode junction charge q=100f t0=2u
.control
option sparse rshunt=1e12
alter vcathode ac = 1
noise v(xdut.tout) vcathode dec 20 10k 1g
let noise_mv = onoise_total * 1e3
print noise_mv
save xdut.tout
tran 0.2n 2.3u 1.95u
let base = v(xdut.tout)[0]
let peak_mv = (vecmax(v(xdut.tout)) - base) * 1e3
print peak_mv
.endc
.end
"""
    log = ngspice.run(deck, folder)
    values = dict(re.findall(r"^(noise_mv|peak_mv) = (\S+)", log, flags=re.M))
    noise, peak = float(values["noise_mv"]), float(values["peak_mv"])
    return cout, ct, peak, noise, 20 * math.log10(peak / noise)


corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
points = [tuple(float(value) * 1e-12 for value in pair.split(",")) for pair in sys.argv[2:]]
with ThreadPoolExecutor(max_workers=int(__import__("os").environ.get("WORKERS", "2"))) as pool:
    for cout, ct, peak, noise, snr in pool.map(lambda point: run(corner, *point), points):
        print(f"{corner} Cout {cout * 1e12:4.1f} pF, CT {ct * 1e12:4.2f} pF: peak {peak:6.2f} mV, noise {noise:5.3f} mV, SNR {snr:5.2f} dB")
