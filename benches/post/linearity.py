"""INL and full scale of the energy branch from the peaks that benches/linearity.sp echoes."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kiesipm.measure import echoed_peaks, inl_percent

CHARGES_PC = [1, 2, 5, 10, 20, 50, 100]


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        values = echoed_peaks(log.read_text(), CHARGES_PC, source=str(log))
    except ValueError as error:
        sys.exit(str(error))

    print(f"inl_pct = {inl_percent([charge * 1e-12 for charge in CHARGES_PC], values):.4f}")
    print(f"full_scale_mv = {values[-1]:.2f}")


main()
