#!/usr/bin/env python3
"""Plot the energy branch's INL residuals at each corner, from the linearity bench of a sign-off run."""

import math
import pathlib
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kiesipm import measure  # noqa: E402

import plotting  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CHARGES_PC = [1, 2, 5, 10, 20, 50, 100]
LIMIT_PCT = 1.0
PEAK = re.compile(r"^peak_(\d+)\s*=\s*(\S+)$")


def read_peaks(path):
    """The peaks at CHARGES_PC echoed in one run.log, each once, positive and finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    peaks = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("peak_"):
            continue
        match = PEAK.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable peak line")
        charge = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{path}:{number}: peak {value} is not positive and finite")
        if charge in peaks:
            raise ValueError(f"{path}:{number}: second peak for {charge} pC")
        peaks[charge] = value

    missing = [charge for charge in CHARGES_PC if charge not in peaks]
    if missing:
        raise ValueError(f"{path}: no peak for {missing} pC")
    return [peaks[charge] for charge in CHARGES_PC]


def residuals_percent(charges, peaks):
    """Residuals from the least-squares line, in percent of the peak at the largest charge.

    The largest of them must be measure.inl_percent of the same data, the figure the sign-off holds.
    """
    inl = measure.inl_percent(charges, peaks)
    charges = numpy.asarray(charges, dtype=float)
    peaks = numpy.asarray(peaks, dtype=float)

    matrix = numpy.column_stack([charges, numpy.ones_like(charges)])
    coefficients = numpy.linalg.lstsq(matrix, peaks, rcond=None)[0]
    residuals = (peaks - matrix @ coefficients) / peaks[numpy.argmax(charges)] * 100
    if abs(numpy.max(numpy.abs(residuals)) - inl) > 1e-9:
        raise ValueError(f"largest residual {numpy.max(numpy.abs(residuals))} % is not the INL {inl} %")
    return residuals


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} SIGNOFF_DIR OUTPUT.png")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    residuals = {}
    for corner in CORNERS:
        peaks = read_peaks(folder / "spec" / "linearity" / corner / "run.log")
        residuals[corner] = residuals_percent([charge * 1e-12 for charge in CHARGES_PC], peaks)

    # RESIDUALS
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, values in residuals.items():
        axes.plot(CHARGES_PC, values, marker="o", markersize=4, linewidth=1,
                  label=f"{corner}, INL {numpy.max(numpy.abs(values)):.2f} %")
    axes.axhline(LIMIT_PCT, color="black", linestyle="--", linewidth=1, label=f"limit ±{LIMIT_PCT:g} %")
    axes.axhline(-LIMIT_PCT, color="black", linestyle="--", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.5)

    # AXES
    highest = max(LIMIT_PCT, max(numpy.max(numpy.abs(values)) for values in residuals.values()))
    axes.set_xscale("log")
    axes.set_xticks(CHARGES_PC)
    axes.set_xticklabels([str(charge) for charge in CHARGES_PC])
    axes.set_ylim(-1.3 * highest, 1.3 * highest)
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("residual (% of 100 pC peak)")
    axes.set_title("Energy peak: residual from the least-squares line")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", ncol=3, fontsize=7)

    plotting.save(figure, output)


if __name__ == "__main__":
    plotting.run(main, "inl.py")
