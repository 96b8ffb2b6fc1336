#!/usr/bin/env python3
"""Fit the Verilog-A model to the channel's block simulations and compare it with the transistors."""

import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import continuation  # noqa: E402
from kiesipm import fit, measure  # noqa: E402

CHARGES_PC = [1, 3, 10, 30, 100]
OSDI = ROOT / "build" / "model" / "kiesipm.osdi"
DECKS = ROOT / "benches" / "model"

# PRINTED PARAMETERS
# Name, scale and decimals of each fitted parameter as the bench prints it.
FIGURES = {
    "r_in": ("r_in_ohm", 1, 3), "l_loop": ("l_loop_nh", 1e9, 1), "l_series": ("l_series_nh", 1e9, 2),
    "gain_t": ("gain_t_kohm", 1e-3, 3), "tau_t1": ("tau_t1_ns", 1e9, 2), "tau_t2": ("tau_t2_ns", 1e9, 2),
    "swing_t": ("swing_t_mv", 1e3, 1), "knee_t": ("knee_t", 1, 2),
    "gain_e": ("gain_e_ohm", 1, 2), "tau_e": ("tau_e_ns", 1e9, 2), "tau_m": ("tau_m_ns", 1e9, 2),
    "tau_ac": ("tau_ac_us", 1e6, 3), "swing_e": ("swing_e_mv", 1e3, 1), "knee_e": ("knee_e", 1, 2),
}

# A fit whose worst point misses by more than this is no model of the block.
FIT_LIMIT = 0.25


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    output, failures = continuation.run(deck, folder, f"{name}.log")
    failures += [line for line in output.splitlines() if "unrecognized parameter" in line]
    if failures:
        print("\n".join(failures), file=sys.stderr)
        raise SystemExit(f"{name} failed, see {name}.log")
    return output


def peaks(output, prefix, name):
    try:
        return measure.echoed_peaks(output, CHARGES_PC, prefix, source=f"{name}.log")
    except ValueError as error:
        raise SystemExit(str(error))


def percent_errors(model, transistor):
    return [abs(m / t - 1) * 100 for m, t in zip(model, transistor)]


def fitted(name, fit_function, *data):
    try:
        params, worst = fit_function(*data)
    except ValueError as error:
        raise SystemExit(f"the {name} fit failed: {error}")
    print(f"fit_{name}_error_pct = {worst * 100:.2f}")
    return params, worst


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing; make model compiles it")
    header, netlist = continuation.includes()

    # OPERATING POINT
    title, circuit, control = continuation.split_deck((DECKS / "peaks.sp").read_text(), ROOT)
    nodeset = continuation.seed(folder, title, [header, netlist], circuit, temp)
    seeded = [header, netlist, f".include {nodeset.name}"]

    # BLOCK SIMULATIONS
    parts = continuation.split_deck((DECKS / "impedance.sp").read_text(), ROOT)
    simulate(folder, "impedance", [parts[0], *seeded, *parts[1], *parts[2]])
    parts = continuation.split_deck((DECKS / "tia.sp").read_text(), ROOT)
    simulate(folder, "tia", [parts[0], header, netlist, *parts[1], *parts[2]])

    # FITS
    freq, zin_re, zin_im, zt_re, zt_im, ze_re, ze_im = measure.read_columns(folder / "impedance.txt", 6)
    (r_in, l_loop, l_series), zin_worst = fitted("zin", fit.fit_impedance, freq, zin_re, zin_im)
    (gain_t, tau_t1, tau_t2), timing_worst = fitted("timing", fit.fit_timing, freq, zt_re, zt_im)
    (gain_e, tau_e, tau_m, tau_ac), energy_worst = fitted("energy", fit.fit_energy, freq, ze_re, ze_im)
    current, rise = measure.read_columns(folder / "tia_timing.txt", 1)
    _, swing_t, knee_t = fit.fit_clip(current, rise)
    current, rise = measure.read_columns(folder / "tia_energy.txt", 1)
    _, swing_e, knee_e = fit.fit_clip(current, rise)
    params = {"r_in": r_in, "l_loop": l_loop, "l_series": l_series,
              "gain_t": gain_t, "tau_t1": tau_t1, "tau_t2": tau_t2, "swing_t": swing_t, "knee_t": knee_t,
              "gain_e": gain_e, "tau_e": tau_e, "tau_m": tau_m, "tau_ac": tau_ac,
              "swing_e": swing_e, "knee_e": knee_e}
    for name, value in params.items():
        label, scale, digits = FIGURES[name]
        print(f"{label} = {value * scale:.{digits}f}")
    poor = [name for name, worst in (("zin", zin_worst), ("timing", timing_worst), ("energy", energy_worst))
            if worst > FIT_LIMIT]
    if poor or not all(math.isfinite(value) and value > 0 for value in params.values()):
        raise SystemExit(f"the fit of {', '.join(poor) or 'a parameter'} failed: {params}")
    (folder / "model.spice").write_text(
        ".model channel_model kiesipm " + " ".join(f"{name}={value:.6g}" for name, value in params.items()) + "\n")

    # TRANSISTORS
    output = simulate(folder, "peaks", [title, *seeded, *circuit, *control])
    transistor = peaks(output, "transistor_peak", "peaks")

    # MODEL
    parts = continuation.split_deck((DECKS / "behaviour.sp").read_text(), ROOT)
    control = [parts[2][0], f"pre_osdi {OSDI}", *parts[2][1:]]
    output = simulate(folder, "behaviour", [parts[0], header, ".include model.spice", *parts[1], *control])
    model = peaks(output, "model_peak", "behaviour")
    board = peaks(output, "model_board_peak", "behaviour")

    # AGREEMENT
    # The model driven by ideal sources, then with its trim, references and thresholds through 1 kOhm.
    errors = percent_errors(model, transistor)
    board_errors = percent_errors(board, transistor)
    for charge, t, m, e, b, f in zip(CHARGES_PC, transistor, model, errors, board, board_errors):
        print(f"# {charge} pC: transistors {t:.3f} mV, model {m:.3f} mV, {e:.2f}%, "
              f"model through source resistances {b:.3f} mV, {f:.2f}%")
    print(f"full_scale_mv = {model[-1]:.2f}")
    print(f"peak_error_pct = {max(errors):.3f}")
    print(f"board_peak_error_pct = {max(board_errors):.3f}")


if __name__ == "__main__":
    main()
