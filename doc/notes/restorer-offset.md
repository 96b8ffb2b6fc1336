# Restorer offset

## What failed

The restorer sets the timing baseline, so its input offset is the baseline's error from `vref_t`.
With the first restorer, `baseline_mismatch` failed at tt: sample 1 put the baseline 8.5 mV from
`vref_t` against the 5 mV limit, and the other seven samples ranged from 0.5 mV to 4.3 mV. All
eight were on the same side. Without mismatch the offset was already 2.8 mV at tt (schematic,
`signoff sim ... trigger --corner tt --samples 8`).

## Cause

Most of the offset was systematic, and it came from a preamplifier gain of about 3, not the 6
that the design assumed.

- The pair's gates sit at 0.70 V and its source at 0.48 V, while the folded output sat at 0.56 V.
  The pair therefore had only 79 mV of Vds (trigger operating point at tt) and worked near the
  edge of triode. Its gds was 3.5 uS against a gm of 29 uS, which put 285 kOhm beside the
  200 kOhm loads.
- The integrator pair's drains sat at nc (0.92 V) and vc (0.55 V). The NMOS has a gm/gds below
  50 in weak inversion even at 16 um, so this difference alone gave about 10 mV at the integrator
  input, and it grew as vc fell.

A DC sweep of the restorer alone, with 10 uA into `ib` and `tin` held at 0.698 V, gave these
figures for the first version:

| corner | preamplifier gain | offset at vc = 0.45 V | at 0.55 V | at 0.85 V |
|---|---|---|---|---|
| tt | 3.35 | 6.2 mV | 3.2 mV | 0.4 mV |
| ss_hot | 2.49 | 16.1 mV | 4.2 mV | -0.5 mV |
| ff_cold | 3.66 | 4.1 mV | 3.0 mV | 0.7 mV |

The random part had a sigma of 1.5 mV over 40 seeds of the same sweep at tt. Switching mismatch
on in one group at a time in the trigger operating point at tt (8 seeds) gave these rms shifts:

| devices with mismatch | rms shift |
|---|---|
| pair | 0.48 mV |
| fold sources | 0.59 mV |
| fold resistors | 0.26 mV |
| integrator pair | 0.32 mV |
| integrator mirror | 0.16 mV |
| loads | 0.14 mV |
| bias copies | 0.38 mV |

These add to about 1 mV, but with every device on, the eight samples sat 2.3 mV rms from their
mismatch-free values. The groups do not add, because the output level sets the gain. In sample 1 the fold and bias copies
left the output at 0.53 V, so the pair had about 50 mV of Vds, and the lower gain let more of
the integrator's systematic offset through.

## Fix

- The fold sources hang from their own gate line (`pf`), and the pair's tail is a 1.25 times
  copy of the same line through an NMOS mirror. The load current is then a fixed share of the
  fold current, so the output level holds between 0.68 V and 0.70 V at tt, ss_hot and ff_cold
  and the pair keeps more than 0.2 V of Vds.
- The loads are 531 kOhm, tapped at 0.58 V for the integrator's cascode gates and at 0.39 V
  for its pair. The gain at the pair's drains is 15.5 at tt, 12.9 at ss_hot and 17.4 at ff_cold,
  and about 9 at the integrator's gates.
- NMOS cascodes with their gates on the upper tap hold both integrator drains at the same
  voltage. The lower tap leaves vc free to fall to 0.23 V at tt, below the 0.42 V of the first
  version, so the correction range is at least as wide as before.
- The pair is 40u/8u (320 um2), the fold sources 16u/8u with 1 um wide resistors, and the
  integrator pair 4u/16u. A 20 kOhm resistor in series with each of the pair's gates keeps most
  of its 1.3 pF off the timing output.
- The integrator tail went from 32 nA to 9 nA, so the product of the gain and the integrator's
  gm, which sets the loop time constant, stays within 5% of the first version's.

The same DC sweep now gives at most 0.3 mV of systematic offset over vc = 0.45 V to 0.85 V at
the three corners, and a sigma of 0.34 mV over 40 seeds at tt.

## Power-up settling

The first cut of the fix had 100 kOhm in series with the pair's gates and the first version's
400 nA fast-settle tail. We ramped vdd12 and `ib` over 1 us into the restorer alone, with `tin`
held at 0.698 V and the timing TIA replaced by tout = 0.70 V - 20 kOhm times the current into
`tin` (tt). The first version settled to 1 mV of its final level in 13.7 us. The first cut took
108 us, because vc had not reached balance when `por` decayed, and the 9 nA tail then slewed the
20 pF at about 0.5 mV/us. A 600 nA fast-settle tail alone brought it to 16.2 us, but with a
21 mV overshoot and some ringing while `por` was high. The gate resistors put a pole near 2 MHz
into a loop that runs about 2.5 times faster than before during that time. With 20 kOhm gate
resistors and the 600 nA tail it settles in 13.6 us, with 8 mV of overshoot.

## Results

Every figure below is from the schematic with `signoff sim` on the project's testbenches, on the
final restorer unless noted.

| testbench | corner | figure |
|---|---|---|
| `trigger` | tt | baseline offset 0.03 mV, 0 missed, 50 fC step 9.85 mV (9.96 mV before) |
| `trigger` | ss_hot | baseline offset 0.06 mV, 0 missed, 50 fC step 8.58 mV |
| `trigger` | ff_cold | baseline offset 0.02 mV, 0 missed, 50 fC step 10.44 mV |
| `trigger`, 8 mismatch samples | tt | 0.07 mV to 0.94 mV, sigma 0.32 mV, 0 missed (first cut) |
| `ramp` | tt | no false fire, residual 0.46 mV (first cut) |
| `ramp` | ss_hot | no false fire, residual 0.52 mV (0.48 mV with the first version) |
| `snr` | tt | 21.08 dB (19.69 mV over 1.74 mV) |
| `dark_current` | tt | 0 errors, baseline within 0.07 mV (first cut) |
| `startup` | tt | 5.95 us, timing input peak 0.99 V |

The first cut differs from the final restorer only in its gate resistors and fast-settle tail.
The resistors carry no DC current and the fast-settle tail is off in every operating point, so
the baseline offsets are the same with either. The first version's ramp figure at ss_hot comes
from the same deck run through `benches/continuation.py` with the first restorer in place,
outside `signoff sim`. ss_cold was not run, because the channel's operating point there does not
converge yet, and the mismatch samples were run at tt only.
