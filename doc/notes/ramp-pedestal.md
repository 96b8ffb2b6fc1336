# Trim ramp pedestal at the timing comparator

## What failed

The `ramp` testbench sweeps `vtrim` at 1 mV/us from 100 mV inside each end of the trim range to
the end and back, with `vth_t` at the 50 fC level measured at that trim. The sensor capacitance
turns the ramp into a steady 0.32 uA through the timing branch, a 6.4 mV pedestal at the timing TIA
output. The testbench counts a false fire for every comparator edge, and one more wherever the
threshold minus the highest timing output is under five times the rms output noise from `.noise`.
In the first cut the threshold stood 2.5 mV to 5.3 mV above the highest output, against five
sigma of 7.8 mV to 9 mV, so each trim end counted one fire at every corner.

Attempts recorded on the row:
1. 2.4 pF at the timing TIA output: 3.2 mV rms, margin 3.8 mV, 2 fires.
2. 9.6 pF and a quieter aux amplifier: 1.5 mV to 1.8 mV rms, margin 2.5 mV to 5.3 mV, 2 fires.
3. Feed-forward cancellation of the pedestal and a baseline restorer, described below.

## Cancellation

- An on-chip low-pass of 1 MOhm and 30 pF on `vtrim` feeds the aux amplifier's non-inverting input
  and a replica capacitor C_r = 10 pF (Cd/32). It spreads each reversal of the trim slope over
  30 us, so the cancellation below, which lags by its gate filter, leaves a small residual.
- C_r drives the source of a common-gate NMOS held near 0.25 V. Its drain current, I0 = 0.25 uA
  less the replica current, is mirrored up by 32 into the timing TIA input, and a matched sink
  takes back the 8 uA of DC.
- Any voltage noise at the conveyor comes out 32 times larger, so both output gates are filtered
  at 160 kHz (1 MOhm, 1 pF).
- The restorer (see the note on the timing restorer) takes out what remains, including the static
  error of C_r against the fixed sensor capacitance.

## Result

With the extracted core and the other blocks as schematics, `signoff sim ... ramp` gives no false
fire at tt and ss_hot:

| corner | rms noise (mV) | threshold - highest output (mV) | five sigma (mV) | residual (mV) |
|---|---|---|---|---|
| tt | 1.72 | 9.58 | 8.62 | 0.37 |
| ss_hot | 1.57 | 8.31 | 7.87 | 0.38 |

The residual is the highest timing output above its baseline during the ramp, and the project's
row `pedestal_residual` holds it under 1 mV. The margin at ss_hot is 0.44 mV.
