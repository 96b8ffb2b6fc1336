#!/usr/bin/env python3
"""Plot the timing TIA output for the 100 fC and 1 pC events of the channel bench at tt."""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kiesipm import measure  # noqa: E402

import plotting  # noqa: E402

EVENTS = {100e-15: "100 fC", 1e-12: "1 pC"}
BEFORE_S = 20e-9
AFTER_S = 150e-9
BASELINE_S = 100e-9


def read_events(path):
    """(start, charge) of each event echoed in one run.log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return measure.echoed_events(path.read_text(), source=str(path))


def find_start(events, charge):
    """Start of the one event of this charge."""
    starts = [start for start, value in events if math.isclose(value, charge, rel_tol=1e-3)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} events of {charge:g} C, expected one")
    return starts[0]


def aligned(time, signal, start):
    """Time from the start in ns and the signal in mV above its mean over BASELINE_S before the start."""
    if time[0] > start - BASELINE_S or time[-1] < start + AFTER_S:
        raise ValueError(f"the record does not cover the event at {start * 1e6:g} us")
    baseline = measure.level(time, signal, start - BASELINE_S, start)
    window = (time >= start - BEFORE_S) & (time <= start + AFTER_S)
    return (time[window] - start) * 1e9, (signal[window] - baseline) * 1e3


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} SIGNOFF_DIR OUTPUT.png")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    bench = folder / "spec" / "channel" / "tt"
    events = read_events(bench / "run.log")
    time, _, _, tout, _ = measure.read_columns(bench / "outputs.txt", 4)
    traces = {label: aligned(time, tout, find_start(events, charge)) for charge, label in EVENTS.items()}

    # TRACES
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, (nanoseconds, millivolts) in traces.items():
        axes.plot(nanoseconds, millivolts, linewidth=1, label=label)
    axes.axvline(0, color="grey", linewidth=0.5)

    # AXES
    axes.set_xlim(-BEFORE_S * 1e9, AFTER_S * 1e9)
    axes.set_xlabel("time from event start (ns)")
    axes.set_ylabel("tout above baseline (mV)")
    axes.set_title("Timing TIA output at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)

    plotting.save(figure, output)


if __name__ == "__main__":
    plotting.run(main, "timing.py")
