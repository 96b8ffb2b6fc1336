# Trim ramp pedestal at the timing comparator

## What fails

The `ramp` bench sweeps `vtrim` at 1 mV/us from 100 mV inside each end of the trim range to
the end and back, with `vth_t` at the 50 fC level measured at that trim. The sensor
capacitance turns the ramp into a steady current through the timing branch, which shows up
as a pedestal on the timing TIA output. The bench counts a false fire for every comparator
edge, and one more wherever the margin between threshold and the highest TIA output is under
five times the rms output noise.

| figure (tt) | bottom end (1.80 V to 1.70 V) | top end (2.10 V to 2.20 V) |
|---|---|---|
| baseline | 707.5 mV | 706.9 mV |
| threshold, 50 fC level | 717.3 mV | 716.7 mV |
| margin to the highest output | 3.79 mV | 3.98 mV |
| rms output noise, 10 kHz to 1 GHz | 2.38 mV | 2.37 mV |
| comparator edges | 0 | 0 |
| false fires counted | 1 | 1 |

The comparator itself never fires, because the pedestal (about 6 mV) stays below the 9.8 mV
threshold step. Both counted fires come from the noise margin, which is about 1.6 sigma of
output noise instead of five.

## Cause

Two effects add up. The pedestal is Cd dV/dt through RT, as the plan predicts. The larger one
is the noise. Five times 2.4 mV is already 1.2 times the threshold step, so the noise criterion
fails even with no ramp. The same noise sets the `snr` figure.

## Proposed fix for the pedestal

We propose to cancel the ramp current ahead of `comparator_t` by feedforward, not by a
slow baseline servo. A servo that follows the pedestal would see the full 0.64 uA step in the
ramp current when the trim reverses at the top end, and the TIA output would jump about 13 mV
above the restored baseline, above the threshold.

- A replica capacitor C_r = Cd/32 (10 pF of cap_cmim) is driven from a buffered copy of
  `vtrim` into the virtual ground of a small current conveyor in the 1.2 V domain.
- Its current is mirrored up by 32 and subtracted at the timing TIA input, so the steady ramp
  current and its reversals cancel together.
- A 3-bit trim of the mirror ratio covers the spread of the sensor capacitance. Cancelling to
  10% leaves a pedestal of about 0.6 mV.

The mirror carries only about 10 nA of signal and can run at 1 uA of bias, so its noise is
small against the 19 pA/rtHz at the timing input. The noise part of the row still needs the
timing TIA output noise to fall below about 1.8 mV.
Even at the 20 dB of the `snr` row, five sigma equals the 50 fC step, so this row needs both
the cancellation and more SNR than the specification asks for elsewhere.
