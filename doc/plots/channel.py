#!/usr/bin/env python3
"""Plot the channel bench's waveforms: TIA outputs and comparator pulses.

Also the generator of doc/channel.png, from the channel bench at tt.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kiesipm import measure  # noqa: E402


def main():
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    time, out_t, out_e, tout, eout = measure.read_columns(folder / "outputs.txt", 4)
    microseconds = time * 1e6
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    axes[0].plot(microseconds, tout, label="timing TIA (tout)")
    axes[0].plot(microseconds, eout, label="energy TIA (eout)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(microseconds, out_t, label="out_t")
    axes[1].plot(microseconds, out_e + 1.5, label="out_e (+1.5 V)")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[0].set_title("channel bench at tt: 100 fC, 1 pC, 10 pC, 100 pC (extracted core)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
