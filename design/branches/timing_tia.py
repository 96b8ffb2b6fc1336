"""Timing TIA variants on the whole schematic channel: SNR at 100 fC, 50 fC step, loop gain and a noise budget by device."""

import argparse
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kiesipm import fit, ngspice  # noqa: E402
import continuation  # noqa: E402

LEAF_CELLS = ["rgc", "aux_amp", "bias", "mirror", "pedestal", "restorer", "tia_energy", "comparator_t", "comparator_e"]
STANDARD_CELLS = ngspice.KIT.parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# CIRCUIT
# The snr testbench at the middle trim, with a 50 fC pulse at 1 us and a 100 fC pulse at 3 us.
CIRCUIT = f"""
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include {ROOT}/benches/board.spice
.include {ROOT}/benches/sensor.spice
.include {ROOT}/cells/channel.spice
Xq50 cathode junction charge q=50f t0=1u
Xq100 cathode junction charge q=100f t0=3u
"""

# ANALYSES
# Noise first, because a save list ahead of it leaves it with no data.
CONTROL = """.control
op
let pair_ua = @n.xdut.xtia_t.xmld.nsg13_lv_pmos[ids] * 2e6
print pair_ua
option sparse
alter vcathode ac = 1
noise v(xdut.tout) vcathode dec 20 10k 1g {summary}
let noise_mv = onoise_total * 1e3
print noise_mv
{write_totals}
save xdut.tout xdut.tin vref_t v.xdut.vprobe_tcopy#branch vprobe_in#branch
tran 0.2n 3.4u 0.8u
let base50 = mean(v(xdut.tout) * (time lt 1e-6) * (time ge 0.9e-6)) / mean((time lt 1e-6) * (time ge 0.9e-6))
let step50_mv = (vecmax(v(xdut.tout) * (time ge 1e-6) * (time lt 2.5e-6)) - base50) * 1e3
let base100 = mean(v(xdut.tout) * (time lt 3e-6) * (time ge 2.9e-6)) / mean((time lt 3e-6) * (time ge 2.9e-6))
let peak_mv = (vecmax(v(xdut.tout) * (time ge 3e-6)) - base100) * 1e3
let baseline_mv = base100 * 1e3
print step50_mv peak_mv baseline_mv
wrdata pulse.txt v(xdut.tout) v.xdut.vprobe_tcopy#branch
ac dec 50 10k 2g
wrdata transfer.txt v(xdut.tout) v.xdut.vprobe_tcopy#branch vprobe_in#branch
alter vcathode ac = 0
alter vref_t_src ac = 1
ac dec 50 10k 2g
let loop_gain = v(xdut.tin) / (v(vref_t) - v(xdut.tin))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac loop_phase find loop_deg at = crossover_hz
let dc_gain_db = loop_db[0]
let phase_margin_deg = 180 + loop_phase
print dc_gain_db phase_margin_deg
.endc
"""

WRITE_TOTALS = "setplot noise2\nset filetype=ascii\nwrite totals.raw"


def header(corner):
    return ngspice.header(corner) + ".option method=gear reltol=1e-4\n"


def budget(folder, top):
    """Noise power by cell and by device, summed over each device's own noise terms.

    The whole-device entry of the summary is not used, because for some devices ngspice fills it
    with an input-referred figure.
    """
    part = re.compile(rf"^onoise_total_(.+)_({ngspice.NOISE_PARTS})$")
    devices, cells, kinds = {}, {}, {}
    for name, value in ngspice.noise_totals(folder / "totals.raw"):
        match = part.match(name)
        if not match:
            continue
        device, kind = match.groups()
        devices[device] = devices.get(device, 0.0) + value ** 2
        kinds[kind] = kinds.get(kind, 0.0) + value ** 2
        path = device.split(".")
        cell = path[2] if len(path) > 3 and path[1] == "xdut" else "/".join(path[:2])
        cells[cell] = cells.get(cell, 0.0) + value ** 2
    total = sum(devices.values())
    lines = [f"total of devices {total ** 0.5 * 1e3:.3f} mV"]
    lines.append("  terms " + ", ".join(f"{kind} {100 * power / total:.1f} %"
                                         for kind, power in sorted(kinds.items(), key=lambda item: -item[1]) if power > 0.001 * total))
    for cell, power in sorted(cells.items(), key=lambda item: -item[1]):
        if power > 0.001 * total:
            lines.append(f"  cell {cell:28s} {power ** 0.5 * 1e3:6.3f} mV {100 * power / total:5.1f} %")
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[:top]:
        lines.append(f"  device {device:50s} {power ** 0.5 * 1e3:6.3f} mV {100 * power / total:5.1f} %")
    return "\n".join(lines)


def run(name, corner, cell_text, with_budget=False, top=20):
    folder = ROOT / "build" / "branches" / f"timing_tia_{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in LEAF_CELLS) + cell_text
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(header(corner))
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    title = "timing TIA variant on the whole channel"
    include_lines = [f".include {folder}/header.spice", f".include {folder}/cells.spice", f".include {STANDARD_CELLS}"]
    circuit = CIRCUIT.strip().splitlines()
    nodeset = continuation.seed(folder, title, include_lines, circuit, float(ngspice.CORNERS[corner]["temp"]))
    # Per-device totals land in the noise2 plot once a summary interval is given; without one the
    # noise1 plot keeps the output spectrum for the shaping studies.
    spectrum = "setplot noise1\nwrdata noise_spectrum.txt onoise_spectrum"
    control = CONTROL.format(summary="1000" if with_budget else "", write_totals=WRITE_TOTALS if with_budget else spectrum)
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *include_lines, f".include {nodeset.name}", *circuit, control, ".end", ""]))
    log, failures = continuation.run(deck, folder, "run.log")
    if failures:
        raise RuntimeError(f"{folder}: {failures[:3]}")
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, flags=re.M)}
    result = {key: values.get(key, math.nan) for key in
              ("pair_ua", "noise_mv", "step50_mv", "peak_mv", "baseline_mv", "dc_gain_db", "phase_margin_deg")}
    pulse = numpy.loadtxt(folder / "pulse.txt")
    after = pulse[:, 0] >= 3e-6
    result["peak_time_s"] = pulse[after, 0][numpy.argmax(pulse[after, 1])]
    # The model bench fits the transimpedance from the pin current with two real poles, and a
    # worst error above 25% fails that bench, so the same fit is made here.
    transfer = numpy.loadtxt(folder / "transfer.txt")
    impedance = (transfer[:, 1] + 1j * transfer[:, 2]) / (transfer[:, 7] + 1j * transfer[:, 8])
    _, worst = fit.fit_timing(transfer[:, 0], impedance.real, impedance.imag)
    result["fit_pct"] = worst * 100
    result["snr_db"] = 20 * math.log10(result["peak_mv"] / result["noise_mv"])
    result["margin_mv"] = result["step50_mv"] - 5 * result["noise_mv"]
    report = (f"{name} {corner}: snr {result['snr_db']:.2f} dB, peak {result['peak_mv']:.2f} mV at "
              f"{(result['peak_time_s'] - 3e-6) * 1e9:.0f} ns, noise {result['noise_mv']:.3f} mV, step50 {result['step50_mv']:.2f} mV, "
              f"step less 5 sigma {result['margin_mv']:.2f} mV, loop {result['dc_gain_db']:.1f} dB, "
              f"pm {result['phase_margin_deg']:.1f} deg, two-pole fit {result['fit_pct']:.1f} %, pair {result['pair_ua']:.0f} uA, baseline {result['baseline_mv']:.1f} mV")
    if with_budget:
        report += "\n" + budget(folder, top)
    return report


def variant(path):
    return pathlib.Path(path).read_text() if path else (ROOT / "cells" / "tia_timing.spice").read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", help="timing TIA netlist to try in place of cells/tia_timing.spice")
    parser.add_argument("--name", default="present")
    parser.add_argument("--budget", action="store_true")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("corners", nargs="*", default=["tt"])
    options = parser.parse_args()
    text = variant(options.cell)
    with ThreadPoolExecutor(max_workers=min(options.workers, 2)) as pool:
        for report in pool.map(lambda corner: run(options.name, corner, text, options.budget), options.corners):
            print(report, flush=True)


if __name__ == "__main__":
    main()
