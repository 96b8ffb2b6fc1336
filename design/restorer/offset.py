"""Restorer correction current and timing baseline over 30 mismatch seeds at tt, from the trigger bench."""

import pathlib
import re
import statistics
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SAMPLES = 30
RANGE_UA = (-35.0, 50.0)

command = ["signoff", "sim", "signoff/kiesipm.toml", "trigger", "--corner", "tt", "--samples", str(SAMPLES),
           "--out", "build/restorer_offset"]
done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
current, offset = [], []
for line in done.stdout.splitlines():
    if not line.startswith("trigger tt_sample"):
        continue
    figures = dict(re.findall(r"(\w+)=([-\d.eE+]+)", line))
    current.append(float(figures["restorer_ua"]))
    offset.append(float(figures["baseline_offset_mv"]))
if len(current) != SAMPLES:
    raise SystemExit(f"{len(current)} of {SAMPLES} samples gave figures")

mean, sigma = statistics.mean(current), statistics.stdev(current)
print(f"restorer current over {SAMPLES} seeds: mean {mean:.2f} uA, sigma {sigma:.2f} uA,"
      f" from {min(current):.2f} uA to {max(current):.2f} uA")
print(f"four sigma about the mean: {mean - 4 * sigma:.1f} uA to {mean + 4 * sigma:.1f} uA,"
      f" against the restorer's range of {RANGE_UA[0]:.0f} uA to {RANGE_UA[1]:.0f} uA")
print(f"baseline from its set level: worst {max(offset):.2f} mV, mean {statistics.mean(offset):.2f} mV")
