#!/usr/bin/env python3
"""Worst input impedance over the trim range, from what benches/zin.sp and benches/zin_core.sp write at each trim."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402

TRIMS_V = ["1.70", "1.95", "2.20"]
LOW_HZ = 1e6
HIGH_HZ = 25e6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    peaks = []
    for index, trim in enumerate(TRIMS_V):
        freq, real, imag = measure.read_columns(folder / f"zin_{index}.txt", 2)
        peak = measure.zin_max(freq, real, imag, LOW_HZ, HIGH_HZ)
        print(f"# trim {trim} V: worst {peak:.4f} ohm")
        peaks.append(peak)
    print(f"zin_max_ohm = {max(peaks):.4f}")


if __name__ == "__main__":
    main()
