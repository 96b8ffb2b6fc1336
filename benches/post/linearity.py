"""INL and full scale of the energy branch from the peaks that benches/linearity.sp echoes."""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kiesipm.measure import inl_percent

CHARGES_PC = [1, 2, 5, 10, 20, 50, 100]
PEAK = re.compile(r"^peak_(\d+)\s*=\s*(\S+)\s*$")


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    peaks = {}
    for line in log.read_text().splitlines():
        match = PEAK.match(line.strip())
        if match:
            peaks[int(match.group(1))] = float(match.group(2))

    missing = [charge for charge in CHARGES_PC if charge not in peaks]
    if missing:
        sys.exit(f"no peak for {missing} pC in {log}")
    values = [peaks[charge] for charge in CHARGES_PC]
    if not all(math.isfinite(value) and value > 0 for value in values):
        sys.exit(f"peaks not positive and finite: {values}")

    print(f"inl_pct = {inl_percent([charge * 1e-12 for charge in CHARGES_PC], values):.4f}")
    print(f"full_scale_mv = {peaks[100]:.2f}")


main()
