#!/usr/bin/env python3
"""False fires of the timing comparator while benches/ramp.sp ramps the trim at each end of its range."""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402

ENDS = 2
FULL_RECORD_S = 229e-6
SHORT_RECORD_FIRES = 100
NOISE_MARGIN = 5
END = re.compile(r"^ramp end (\d+) from (\S+) V to (\S+) V: noise (\S+) mV, threshold (\S+) mV, baseline (\S+) mV\s*$")


def levels(log):
    """Noise, threshold and baseline in mV of each end, from the lines that the deck echoes."""
    found = {}
    for line in log.read_text().splitlines():
        match = END.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        if index in found:
            sys.exit(f"{log}: ramp end {index} twice")
        try:
            values = [float(field) for field in match.group(4, 5, 6)]
        except ValueError:
            sys.exit(f"{log}: unreadable levels of ramp end {index}: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            sys.exit(f"{log}: levels of ramp end {index} not finite: {line.strip()}")
        found[index] = match.group(2), match.group(3), *values
    if sorted(found) != list(range(ENDS)):
        sys.exit(f"{log}: levels of ramp ends {sorted(found)}, expected 0 to {ENDS - 1}")
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ends = levels(folder / "run.log")

    # ENDS
    # The comparator's own fires include one for a record that starts high and a failing count
    # for a record that stops short. A fire also counts where the highest timing output comes
    # within five times the rms noise of the threshold.
    results = []
    for index in range(ENDS):
        inner, outer, noise, threshold, baseline = ends[index]
        time, out_t, tout = measure.read_columns(folder / f"ramp_{index}.txt", 2)
        edges = len(measure.fires(time, out_t, vdd / 2))
        if time[-1] < FULL_RECORD_S:
            edges += SHORT_RECORD_FIRES
        margin = threshold - tout.max() * 1e3
        residual = tout.max() * 1e3 - baseline
        fires = edges + (1 if margin < NOISE_MARGIN * noise else 0)
        print(f"# trim end from {inner} V to {outer} V: fires {fires}, margin {margin:.4f} mV, "
              f"residual {residual:.4f} mV, noise {noise:g} mV, threshold {threshold:g} mV, baseline {baseline:g} mV")
        results.append({"fires": fires, "edges": edges, "margin": margin, "noise": noise,
                        "threshold": threshold, "baseline": baseline, "residual": residual})

    # FIGURES
    # Threshold, baseline and noise are those of the end with the smaller margin, and a ramp that
    # stays below its baseline leaves no residual. The noise margin is what the margin keeps beyond
    # five times the rms noise, the smaller of the two ends.
    false_fires = sum(result["fires"] for result in results)
    edge_fires = sum(result["edges"] for result in results)
    closest = min(results, key=lambda result: result["margin"])
    noise_margin = min(result["margin"] - NOISE_MARGIN * result["noise"] for result in results)
    print(f"false_fires = {false_fires}")
    print(f"edge_fires = {edge_fires}")
    print(f"noise_fires = {false_fires - edge_fires}")
    print(f"ramp_margin_mv = {closest['margin']:.4f}")
    print(f"noise_margin_mv = {noise_margin:.4f}")
    print(f"noise_mv = {closest['noise']:.4f}")
    print(f"threshold_mv = {closest['threshold']:.3f}")
    print(f"baseline_mv = {closest['baseline']:.3f}")
    print(f"residual_mv = {max(0.0, *(result['residual'] for result in results)):.4f}")


if __name__ == "__main__":
    main()
