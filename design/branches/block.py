"""Block-level runs of the mirror and both TIAs with bench stand-ins for the input stage."""

import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kiesipm import ngspice

CHARGES = [1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12]

# STAND-INS
# Ideal sources take the place of M1, Isub, IB/25, the bias cell and the comparators.
FIXTURE = f"""
.include {ROOT}/cells/mirror.spice
.include {ROOT}/cells/tia_timing.spice
.include {ROOT}/cells/tia_energy.spice
Vsup33 vdd33 0 {{vdd33}}
Vsup12 vdd12 0 {{vdd}}
Vref_t vref_t 0 0.70
Vref_e vref_e 0 0.30
Vvac vac 0 1.8
Iidle vdd33 drain 0.6m
Isub vdd33 tin 0.6m
Iac vdd33 eac 24u
Iib_hv vdd33 ib_hv 10u
Iib_tt vdd12 ib_tt 10u
Iib_te vdd12 ib_te 10u
Xmirror drain tcopy eac ein ib_hv vac 0 mirror
Vprobe tcopy tin 0
Xtia_t tin vref_t tout ib_tt vdd12 0 tia_timing
Xtia_e ein vref_e eout ib_te vdd12 0 tia_energy
Xw_drain drain 0 cparasitic c=150f
Xw_tin tin 0 cparasitic c=60f
Xw_ein ein 0 cparasitic c=60f
Xl_tout tout 0 cparasitic c=50f
Xl_eout eout 0 cparasitic c=50f
"""


def pulse(charge):
    return f"Bq vdd33 drain I = {charge}/(40n-1n)*(exp(-max(time-1u,0)/40n)-exp(-max(time-1u,0)/1n))\n"


def transient(corner, charge):
    folder = ROOT / "build" / "branches" / f"tran_{corner}_{charge * 1e12:g}p"
    deck = ngspice.header(corner) + FIXTURE + pulse(charge) + """
.options method=gear reltol=1e-4
.control
tran 0.2n 1.4u 0.9u
wrdata tran.txt v(eout) v(tout) v(tin) v(drain) i(Vprobe) v(eac)
.endc
.end
"""
    ngspice.run(deck, folder)
    data = numpy.loadtxt(folder / "tran.txt")
    time = data[:, 0]
    columns = data[:, 1::2]
    before = time < 1e-6
    return time, columns, columns[before][-1]


def loop(corner, reference, node):
    folder = ROOT / "build" / "branches" / f"loop_{corner}_{node}"
    deck = ngspice.header(corner) + FIXTURE + f"""
.control
alter V{reference[1:]} ac = 1
ac dec 40 10k 2g
let gain = v({node}) / (v({reference}) - v({node}))
wrdata loop.txt mag(gain) ph(gain)
.endc
.end
"""
    ngspice.run(deck, folder)
    data = numpy.loadtxt(folder / "loop.txt")
    frequency, magnitude, phase = data[:, 0], data[:, 1], numpy.degrees(numpy.unwrap(data[:, 3]))
    cross = numpy.argmax(magnitude < 1)
    return frequency[cross], 180 + phase[cross], 20 * numpy.log10(magnitude[0])


def response(corner):
    folder = ROOT / "build" / "branches" / f"ac_{corner}"
    deck = ngspice.header(corner) + FIXTURE + """
.control
alter Iidle ac = 1
ac dec 40 10k 1g
wrdata ac.txt mag(v(tout)) mag(v(eout))
.endc
.end
"""
    ngspice.run(deck, folder)
    data = numpy.loadtxt(folder / "ac.txt")
    frequency = data[:, 0]
    for name, magnitude in (("timing", data[:, 1]), ("energy", data[:, 3])):
        low = magnitude[0]
        corner_index = numpy.argmax(magnitude < low / numpy.sqrt(2))
        print(f"{corner} {name}: {low / 1e3:.2f} kOhm, peak {magnitude.max() / low:.3f}, -3 dB at {frequency[corner_index] / 1e6:.2f} MHz,"
              f" at 20 MHz {20 * numpy.log10(numpy.interp(20e6, frequency, magnitude) / low):.1f} dB,"
              f" at 40 MHz {20 * numpy.log10(numpy.interp(40e6, frequency, magnitude) / low):.1f} dB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--loops", action="store_true")
    parser.add_argument("--linearity", action="store_true")
    parser.add_argument("--response", action="store_true")
    options = parser.parse_args()
    for corner in options.corners:
        if options.loops:
            for reference, node in (("vref_t", "tin"), ("vref_e", "ein")):
                frequency, margin, dc = loop(corner, reference, node)
                print(f"{corner} loop {node}: crossover {frequency / 1e6:.1f} MHz, margin {margin:.1f} deg, DC {dc:.1f} dB")
        if options.response:
            response(corner)
        if options.linearity:
            peaks = []
            for charge in CHARGES:
                time, columns, base = transient(corner, charge)
                peak = columns[:, 0].max() - base[0]
                peaks.append(peak)
                print(f"{corner} {charge * 1e12:5g} pC: energy peak {peak * 1e3:8.3f} mV, timing out max {columns[:, 1].max():.3f} V,"
                      f" tin min {columns[:, 2].min():.3f} V, drain max {columns[:, 3].max():.3f} V, eac min {columns[:, 5].min():.3f} V")
            slope, offset = numpy.polyfit(CHARGES, peaks, 1)
            residual = numpy.array(peaks) - (slope * numpy.array(CHARGES) + offset)
            print(f"{corner} INL {100 * abs(residual).max() / peaks[-1]:.3f} % of {peaks[-1] * 1e3:.1f} mV")


main()
