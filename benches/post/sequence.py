#!/usr/bin/env python3
"""Count event errors of the channel and events benches from the comparator outputs."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402

TIMING_THRESHOLD_C = 50e-15
ENERGY_THRESHOLD_C = 0.5e-12
WINDOW_S = 100e-9


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    try:
        events = measure.echoed_events(log, source="run.log")
    except ValueError as error:
        raise SystemExit(str(error))
    expected = [(time, charge, charge > TIMING_THRESHOLD_C, charge > ENERGY_THRESHOLD_C) for time, charge in events]
    time, out_t, out_e, tout, _ = measure.read_columns(folder / "outputs.txt", 4)
    timing = measure.pulses(time, out_t, vdd / 2)
    energy = measure.pulses(time, out_e, vdd / 2)
    errors, descriptions = measure.match_events(expected, timing, energy, WINDOW_S)
    for line in descriptions:
        print(f"# {line}")
    print(f"timing_pulses = {len(timing)}")
    print(f"energy_pulses = {len(energy)}")
    print(f"errors = {errors}")

    # BASELINE BEFORE THE LAST DARK PULSE
    # The restorer must not let the timing baseline sag under the count rate of the train.
    dark = [start for start, charge, _, _ in expected if charge <= 2 * TIMING_THRESHOLD_C]
    if dark:
        start = measure.level(time, tout, expected[0][0] - 0.3e-6, expected[0][0] - 0.05e-6)
        last = measure.level(time, tout, dark[-1] - 0.3e-6, dark[-1] - 0.05e-6)
        print(f"baseline_first_mv = {start * 1e3:.3f}")
        print(f"baseline_last_dark_mv = {last * 1e3:.3f}")
        print(f"baseline_sag_mv = {abs(start - last) * 1e3:.3f}")


if __name__ == "__main__":
    main()
