#!/usr/bin/env python3
"""Plot the energy branch's INL residuals at each corner, from the linearity bench of a sign-off run."""

import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kiesipm import measure  # noqa: E402

import plotting  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CHARGES_PC = [1, 2, 5, 10, 20, 50, 100]
LIMIT_PCT = 1.0


def read_peaks(path):
    """The peaks at CHARGES_PC echoed in one run.log, each once, positive and finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return measure.echoed_peaks(path.read_text(), CHARGES_PC, source=str(path))


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} SIGNOFF_DIR OUTPUT.png")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    residuals = {}
    for corner in CORNERS:
        peaks = read_peaks(folder / "spec" / "linearity" / corner / "run.log")
        residuals[corner] = measure.residuals_percent([charge * 1e-12 for charge in CHARGES_PC], peaks)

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
