#!/usr/bin/env python3
"""Count missed and extra timing pulses of benches/trigger.sp from its comparator record."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402

PULSES_S = [3e-6 + index * 1e-6 for index in range(10)]
WINDOW_S = 1e-6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # A record that starts or ends high is truncated, and pulses refuses it.
    time, out_t = measure.read_columns(folder / "pulses.txt", 1)
    rises = [rise for rise, _ in measure.pulses(time, out_t, vdd / 2)]
    missed, extra = measure.window_errors(rises, PULSES_S, WINDOW_S)
    print(f"missed_pulses = {missed + extra}")
    print(f"extra_pulses = {extra}")
    print(f"fired_pulses = {len(rises)}")


if __name__ == "__main__":
    main()
