# Timing SNR at 100 fC

## What failed

The `snr` row needs 20 dB. With the timing TIA as drawn (RT = 20 kOhm, CT = 1 pF, Cout = 2.4 pF)
the whole channel gives 13.7 dB at tt: a 20.0 mV peak over 4.1 mV rms, integrated from 10 kHz to
1 GHz.

## Cause

The output noise is mostly series noise at `in` turned into current by the 320 pF sensor, so it
rises with frequency up to the TIA poles. The largest terms in the integrated `.noise` summary at
tt are listed below.

| source | output noise |
|---|---|
| Rtrim, the 1 kOhm in series with the trim reference on the board | 2.7 mV |
| aux amplifier input pair, each side | 1.4 mV |
| aux amplifier PMOS sources, each side | 1.0 mV to 1.1 mV |
| Isub and IB sources in `rgc`, each | 0.7 mV |
| all, in quadrature | 4.2 mV |

The board's Rtrim adds 4 nV/rtHz on `vtrim`, which the regulation loop copies onto `in` up to
Ctrim's 16 MHz corner. That is more than the whole series-noise budget of the plan (1.44 nV/rtHz),
and the aux amplifier itself is near 2.1 nV/rtHz.

## What was tried

Slower shaping lowers the noise faster than the peak, as the runs below show. They are whole
channel runs at tt with only the timing TIA changed.

| Cout | CT | tail | peak | noise | SNR |
|---|---|---|---|---|---|
| 2.4 pF | 1.0 pF | 150 uA | 19.8 mV | 4.17 mV | 13.5 dB |
| 5.4 pF | 1.0 pF | 150 uA | 19.1 mV | 3.30 mV | 15.2 dB |
| 9.6 pF | 1.0 pF | 150 uA | 17.8 mV | 2.65 mV | 16.5 dB |
| 18 pF | 1.0 pF | 150 uA | 15.4 mV | 2.00 mV | 17.8 dB |
| 18 pF | 1.0 pF | 50 uA | 11.1 mV | 1.35 mV | 18.3 dB |

None of them reaches 20 dB. Slower shaping also costs elsewhere:
- The 50 fC threshold is half the 100 fC peak, while the pedestal of the 1 mV/us trim ramp is
  0.32 uA times RT whatever the shaping. Below a peak of about 19 mV the `ramp` margin goes.
- A slower output lets the timing input dip further at large charges (see the note on the timing
  input clamp), and the energy peak at 100 pC then loses charge to the shared gate line. With
  Cout = 5.4 pF the INL at tt rose from 0.49% to 0.77%.

## Status

Not met. The TIA is kept at Cout = 2.4 pF. The row needs a quieter trim reference on the board
(a larger Ctrim, or a filtered source) and the aux amplifier nearer its 1.5 nV/rtHz budget. After
that, a sharper second-order shaping at the same peak is worth a new sweep.

## Bench notes

- `.noise` does not run under KLU, so `snr` and `jitter` select the sparse solver. Its operating
  point of the whole channel only converges with `rshunt=1e12`.
- A `save` list ahead of the noise analysis leaves it with no data, so the decks save their
  transient nodes after it.
- The rppd devices report body thermal and 1/f terms in the per-device noise summary.
