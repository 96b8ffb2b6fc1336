#!/usr/bin/env python3
"""Plot |Zin| from 1 MHz to 25 MHz at each corner and trim, from the zin bench of a sign-off run."""

import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kiesipm import measure  # noqa: E402

import plotting  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TRIMS = ["1.70", "1.95", "2.20"]
COLOURS = ["tab:blue", "tab:red", "tab:cyan", "tab:green", "tab:orange"]
STYLES = ["-", "--", ":"]
LOW_HZ = 1e6
HIGH_HZ = 25e6
LIMIT_OHM = 15


def read_magnitude(path):
    """Frequency, |Z| and the largest |Z| in the band, from one wrdata file of zre and zim."""
    freq, real, imag = measure.read_columns(path, 2)
    try:
        worst = measure.zin_max(freq, real, imag, LOW_HZ, HIGH_HZ)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return freq, numpy.hypot(real, imag), worst


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} SIGNOFF_DIR OUTPUT.png")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    traces = {(corner, trim): read_magnitude(folder / "spec" / "zin" / corner / f"zin_{index}.txt")
              for corner in CORNERS for index, trim in enumerate(TRIMS)}

    # TRACES
    figure, axes = plt.subplots(figsize=(6, 3.5))
    highest = LIMIT_OHM
    for (corner, trim), (freq, magnitude, worst) in traces.items():
        axes.plot(freq / 1e6, magnitude, color=COLOURS[CORNERS.index(corner)],
                  linestyle=STYLES[TRIMS.index(trim)], linewidth=1)
        highest = max(highest, worst)
    axes.axhline(LIMIT_OHM, color="black", linewidth=1)

    # AXES
    axes.set_xscale("log")
    axes.set_xlim(LOW_HZ / 1e6, HIGH_HZ / 1e6)
    axes.set_ylim(0, 1.3 * highest)
    axes.set_xticks([1, 2, 5, 10, 20, 25])
    axes.set_xticklabels(["1", "2", "5", "10", "20", "25"])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|Zin| (ohm)")
    axes.set_title("Input impedance at five corners and three trims")
    axes.grid(True, which="both", linewidth=0.3)
    handles = [Line2D([], [], color=colour, label=corner) for corner, colour in zip(CORNERS, COLOURS)]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"trim {trim} V")
                for trim, style in zip(TRIMS, STYLES)]
    handles.append(Line2D([], [], color="black", label=f"limit {LIMIT_OHM} ohm"))
    axes.legend(handles=handles, loc="upper left", ncol=3, fontsize=7)

    plotting.save(figure, output)


if __name__ == "__main__":
    plotting.run(main, "zin.py")
