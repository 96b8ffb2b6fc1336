"""The model's ToT against charge, its fine-step INL and its energy dead time at each corner."""

import concurrent.futures
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import continuation  # noqa: E402
from kiesipm import measure, ngspice, record  # noqa: E402

BUILD = ROOT / "build" / "tot"
OSDI = ROOT / "build" / "model" / "kiesipm.osdi"
RECORD = ROOT / "doc" / "tot-curve.md"
TABLE = ROOT / "doc" / "tot-curve.csv"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
INPUTS = ["model", "benches", "cells", "layout", "kiesipm", "design/model/tot_curve.py"]
WORKERS = 2

# CHARGES
# Twenty steps a decade from 1 pC: the ToT curve from 0.5 pC to 300 pC, the INL from 1 pC to 100 pC.
GRID_PC = [float(f"{10 ** (step / 20):.4g}") for step in range(-6, 50)]
TOT_PC = [0.5] + GRID_PC[1:] + [300.0]
INL_PC = [charge for charge in GRID_PC if 1 <= charge <= 100]
DEAD_PC = [100, 300]

# RECORD
# The circuit is the model bench's own deck, whose charge starts at 0.3 us from a settled
# operating point; the baseline is the output's mean over the 0.25 us before it.
DECK = ROOT / "benches" / "model" / "behaviour.sp"
START_S = 0.3e-6
BASELINE_S = 0.25e-6
STOP_S = START_S + 14e-6

# The output is back once it stays within 1% of the 100 pC peak, the INL limit, of its baseline.
SETTLED = 0.01


def fit(corner):
    """Run the model bench at the corner; return its folder, with model.spice and its log."""
    out = BUILD / f"signoff_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/kiesipm.toml", "model", "--corner", corner,
                           "--out", str(out), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"signoff_{corner}.log").write_text(done.stdout + done.stderr)
    folder = out / "spec" / "model" / corner
    if done.returncode != 0 or not (folder / "model.spice").is_file():
        raise RuntimeError(f"the model bench failed at {corner}, see build/tot/signoff_{corner}.log")
    return folder


def simulate(folder, corner, model, charge, vth_e):
    title, circuit, _ = continuation.split_deck(DECK.read_text(), ROOT)
    if not any(line.startswith("Xq ") and f"t0={START_S * 1e6:g}u" in line for line in circuit):
        raise RuntimeError(f"{DECK.relative_to(ROOT)} no longer starts its charge at {START_S * 1e6:g} us")
    vdd = ngspice.CORNERS[corner]["vdd"]
    deck = "\n".join([
        title, f".param vdd={vdd}", f".include {model}", ".option method=gear reltol=1e-5", *circuit,
        ".control", f"pre_osdi {OSDI}", f"alterparam vth_e = {vth_e}", f"alterparam charge_pc = {charge}",
        "reset", "save eout out_e", f"tran 0.5n {STOP_S} 0 0.5n", "wrdata energy.txt eout out_e", ".endc",
        ".end", ""])
    run = folder / f"q{charge:g}"
    ngspice.run(deck, run, name="tot")
    time, eout, out_e = measure.read_columns(run / "energy.txt", 2)
    baseline = measure.level(time, eout, START_S - BASELINE_S, START_S)
    return time, eout - baseline, out_e, vdd


def corner_record(corner):
    folder = fit(corner)
    log = (folder / "command.log").read_text()
    bench = dict(re.findall(r"(?m)^(peak_error_pct|gain_e_ohm|tau_e_ns|tau_ac_us) = (\S+)$", log))
    work = BUILD / corner
    model = folder / "model.spice"

    # THRESHOLD
    # The baseline plus the 0.5 pC response, as on the transistors.
    time, rise, _, _ = simulate(work, corner, model, 0.5, 1.2)
    vth_e = 0.30 + float(numpy.max(rise))

    rows, failures = [], []
    for charge in sorted(set(TOT_PC + INL_PC)):
        time, rise, out_e, vdd = simulate(work, corner, model, charge, vth_e)
        try:
            pulses = measure.pulses(time, out_e, vdd / 2)
        except ValueError as error:
            pulses, failures = [], failures + [f"{charge:g} pC: {error}"]
        if len(pulses) > 1:
            failures.append(f"{charge:g} pC: {len(pulses)} energy pulses")
        tot = pulses[0][1] - pulses[0][0] if len(pulses) == 1 else 0.0
        rows.append({"corner": corner, "charge_pc": charge, "peak_mv": float(numpy.max(rise)) * 1e3,
                     "tot_ns": tot * 1e9, "pulses": len(pulses)})

    # INL OVER FINE STEPS
    peaks = {row["charge_pc"]: row["peak_mv"] for row in rows}
    inl = measure.inl_percent(INL_PC, [peaks[charge] for charge in INL_PC])

    # DEAD TIME
    full_scale = peaks[100.0] * 1e-3
    dead = {}
    for charge in DEAD_PC:
        time, rise, _, _ = simulate(work, corner, model, charge, vth_e)
        outside = numpy.flatnonzero(numpy.abs(rise) > SETTLED * full_scale)
        if len(outside) == 0 or outside[-1] == len(time) - 1:
            failures.append(f"{charge} pC: the output is not back by {STOP_S * 1e6:g} us")
            dead[charge] = math.nan
        else:
            dead[charge] = (time[outside[-1] + 1] - START_S) * 1e6
    return {"corner": corner, "rows": rows, "inl_pct": inl, "full_scale_mv": full_scale * 1e3,
            "vth_e_mv": vth_e * 1e3, "dead_us": dead, "failures": failures, "bench": bench}


def write(records, source):
    with TABLE.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, ["corner", "charge_pc", "peak_mv", "tot_ns", "pulses"])
        writer.writeheader()
        for record in records:
            writer.writerows(record["rows"])

    lines = [
        "# ToT curve of the model",
        "",
        f"Generated by `design/model/tot_curve.py` (`make tot-curve`) from {source} on "
        f"{datetime.date.today().isoformat()}. Every figure here is from the Verilog-A model, fitted at each "
        "corner by the model bench (`signoff sim signoff/kiesipm.toml model`), whose transistor "
        "comparison is quoted in the first table. The full curve is in `doc/tot-curve.csv`.",
        "",
        "The energy threshold is the baseline plus the model's own 0.5 pC response. The dead time runs from "
        f"the event's start until the energy output stays within {SETTLED:.0%} of the 100 pC peak of its "
        "baseline. This bounds the following event's TIA peak only. The ToT pulse of a small event after a "
        "large one can be shortened or lost for longer, because the undershoot lowers its baseline against "
        "the fixed threshold. The INL is taken over "
        f"{len(INL_PC)} charges from 1 pC to 100 pC, twenty a decade.",
        "",
        "| corner | model bench peak error (%) | gain_e (ohm) | full scale (mV) | INL, fine steps (%) "
        "| dead time after 100 pC (us) | after 300 pC (us) | ToT at 1 pC (ns) | at 100 pC (ns) | at 300 pC (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        tot = {row["charge_pc"]: row["tot_ns"] for row in record["rows"]}
        lines.append(
            f"| {record['corner']} | {record['bench'].get('peak_error_pct', 'missing')} "
            f"| {record['bench'].get('gain_e_ohm', 'missing')} | {record['full_scale_mv']:.1f} "
            f"| {record['inl_pct']:.3f} | {record['dead_us'][100]:.2f} | {record['dead_us'][300]:.2f} "
            f"| {tot[1.0]:.1f} | {tot[100.0]:.1f} | {tot[300.0]:.1f} |")
    lines += ["", "## Failures", ""]
    failures = [f"- {record['corner']}: {failure}" for record in records for failure in record["failures"]]
    lines += failures or ["None: every charge above the threshold gave exactly one energy pulse, and the "
                          "output was back within the record after 100 pC and 300 pC."]
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing; make model compiles it")
    BUILD.mkdir(parents=True, exist_ok=True)
    source = record.source(ROOT, INPUTS)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(corner_record, CORNERS))
    write(records, source)
    print(RECORD.read_text())


if __name__ == "__main__":
    main()
