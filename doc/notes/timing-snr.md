# Timing SNR at 100 fC

## What failed

The `snr` row needs 20 dB. With the timing TIA as first drawn (RT = 20 kOhm, CT = 1 pF,
Cout = 2.4 pF) the whole channel gave 13.7 dB at tt, a 20.0 mV peak over 4.1 mV rms integrated from
10 kHz to 1 GHz. After the board's trim source became 10 Ohm with 100 nF it read 16.4 dB, and with
the present aux amplifier 18.4 dB (19.7 mV over 2.36 mV).

## Cause

The output noise is mostly series noise at `in` turned into current by the 320 pF sensor, so it
rises with frequency up to the TIA poles. The first sweep (below) showed that slower shaping lowers
the noise faster than the peak, but at the old noise level none of the points reached 20 dB.

| Cout | CT | tail | peak | noise | SNR |
|---|---|---|---|---|---|
| 2.4 pF | 1.0 pF | 150 uA | 19.8 mV | 4.17 mV | 13.5 dB |
| 5.4 pF | 1.0 pF | 150 uA | 19.1 mV | 3.30 mV | 15.2 dB |
| 9.6 pF | 1.0 pF | 150 uA | 17.8 mV | 2.65 mV | 16.5 dB |
| 18 pF | 1.0 pF | 150 uA | 15.4 mV | 2.00 mV | 17.8 dB |
| 18 pF | 1.0 pF | 50 uA | 11.1 mV | 1.35 mV | 18.3 dB |

## Fix

With the quieter trim source and aux amplifier we swept Cout and CT again at tt with
`design/branches/snr_sweep.py`, which runs the `snr` testbench's analyses on the whole channel:

| Cout | CT | peak | noise | SNR |
|---|---|---|---|---|
| 2.4 pF | 1.0 pF | 19.9 mV | 2.34 mV | 18.6 dB |
| 4.8 pF | 1.0 pF | 19.3 mV | 2.07 mV | 19.4 dB |
| 7.2 pF | 1.0 pF | 18.5 mV | 1.92 mV | 19.7 dB |
| 9.6 pF | 1.0 pF | 17.6 mV | 1.82 mV | 19.7 dB |
| 4.8 pF | 1.4 pF | 17.0 mV | 1.89 mV | 19.1 dB |
| 4.8 pF | 0.7 pF | 21.5 mV | 2.26 mV | 19.6 dB |
| 7.2 pF | 0.7 pF | 20.4 mV | 2.06 mV | 19.9 dB |
| 9.6 pF | 0.7 pF | 19.3 mV | 1.94 mV | 20.0 dB |
| 7.2 pF | 0.5 pF | 21.9 mV | 2.19 mV | 20.0 dB |
| 12 pF | 0.6 pF | 18.9 mV | 1.89 mV | 20.0 dB |
| 9.6 pF | 0.5 pF | 20.6 mV | 2.03 mV | 20.1 dB |
| 7.2 pF | 0.4 pF | 22.8 mV | 2.27 mV | 20.1 dB |

The SNR flattens near 20 dB, so we chose the point that keeps the peak closest to 20 mV. The TIA now
has Cout = 9.6 pF and CT = 0.5 pF. The 50 fC threshold step is then about 10 mV, above the 6.4 mV
pedestal of the trim ramp.

## Results

| testbench | corner | figure |
|---|---|---|
| `snr` | tt | 21.0 dB (20.5 mV over 1.82 mV) |
| `snr` | ss_hot | 21.3 dB (18.3 mV over 1.57 mV) |
| `timing_loop` | tt, ss_cold, ss_hot, ff_cold | 85.4, 86.9, 89.6, 82.6 degrees |
| `jitter` (stretch) | tt | 473 ps at 1 pC, slope 4.0 mV/ns at the 50 fC level |

The `snr` testbench at tt reads 0.21 mV less noise than the sweep, because the input stage and the
bias cell changed between the runs. The margin over 20 dB is small at both corners, and any
further gain comes from the series noise at `in`. The `trigger` and `ramp` rows have not been rerun
with the new shaping.

## Bench notes

- `.noise` does not run under KLU, so `snr` and `jitter` select the sparse solver. Its operating
  point of the whole channel only converges with `rshunt=1e12`.
- A `save` list ahead of the noise analysis leaves it with no data, so the decks save their
  transient nodes after it.
- The rppd devices report body thermal and 1/f terms in the per-device noise summary.
