#!/usr/bin/env python3
"""Plot the model's ToT against charge at each corner, from the record of make tot-curve."""

import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import plotting  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def read_curve(path):
    """ToT in ns against charge in pC for each corner, from doc/tot-curve.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    curves = {}
    with path.open() as stream:
        for number, row in enumerate(csv.DictReader(stream), start=2):
            try:
                charge, tot = float(row["charge_pc"]), float(row["tot_ns"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}:{number}: unreadable row") from None
            if not (math.isfinite(charge) and math.isfinite(tot) and charge > 0 and tot >= 0):
                raise ValueError(f"{path}:{number}: charge {charge} or ToT {tot} out of range")
            curves.setdefault(row["corner"], []).append((charge, tot))
    missing = [corner for corner in CORNERS if len(curves.get(corner, [])) < 2]
    if missing:
        raise ValueError(f"{path}: no curve for {missing}")
    return {corner: sorted(curves[corner]) for corner in CORNERS}


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} TOT_CURVE.csv OUTPUT.png")
    curves = read_curve(sys.argv[1])

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, points in curves.items():
        fired = [(charge, tot) for charge, tot in points if tot > 0]
        axes.plot([charge for charge, _ in fired], [tot for _, tot in fired], label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("energy ToT (ns)")
    axes.set_title("ToT against charge, Verilog-A model fitted at each corner", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    plotting.save(figure, sys.argv[2])


if __name__ == "__main__":
    plotting.run(main, "tot.py")
