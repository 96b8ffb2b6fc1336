#!/usr/bin/env python3
"""Count missed and extra timing pulses at each dark current of benches/dark_current.sp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402

LEVELS_UA = ["0", "1", "2.5", "5"]
PULSES_S = [3e-6, 4e-6, 5e-6]
WINDOW_S = 100e-9


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors = 0
    for index, level in enumerate(LEVELS_UA):
        time, out_t = measure.read_columns(folder / f"dark_{index}", 1)
        fired = [rise for rise, _ in measure.pulses(time, out_t, vdd / 2)]
        missed, extra = measure.window_errors(fired, PULSES_S, WINDOW_S)
        print(f"# dark {level} uA: {len(fired)} pulses, {missed} missed, {extra} extra")
        errors += missed + extra
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
