# Timing baseline restorer

## What failed

The timing baseline is set by the difference between Isub and the timing copy, two 600 uA paths,
at 20 mV/uA through RT. Over the eight mismatch samples of `trigger_mismatch` the first cut's
baseline spread from 510 mV to 874 mV against a comparator input range of about 465 mV to 920 mV,
sensor dark current moved it by 18 mV/uA, and at ff process, 85 C and low supplies it sat at
929 mV on every sample.

## Design

- A folded preamplifier compares the timing TIA output with `vref_t`. Its pair's tail and its
  fold sources are copies of one PMOS line, so its output holds near 0.69 V at every corner and
  its gain is 13 to 17. Taps on its loads bias the integrator's cascodes and pair. The design
  note on the restorer's offset gives the sizes and why.
- An NMOS pair at about 9 nA with cascodes and a PMOS mirror integrates on 20 pF. The loop time
  constant is about 3 us, and the error saturates near 8 mV at the input, so a railed output
  after a large event counts as a few millivolts.
- The output is a cascoded, degenerated NMOS sink against a 50 uA degenerated PMOS source.
- A power-on signal from vdd12 (10 pF up, 10 pF down, 1 MOhm) adds a 600 nA integrator tail for
  about 10 us, so a start far from balance settles in microseconds and not in a millisecond.

## Range against what it must correct

The correction range below comes from a DC sweep of the restorer alone (`tin` held at 0.69 V,
10 uA into `ib`, `tout` from 0.60 V to 0.80 V, schematic). The current that the timing input
needs comes from the trigger circuit with the restorer replaced by an ideal current source, swept
until the timing output sits at `vref_t` (schematic, extracted core). Positive is into `tin`.

| corner | range (uA) | needed (uA) |
|---|---|---|
| tt | -16.7 to +51.4 | +6.4 |
| ss_hot | -15.7 to +44.7 | +7.2 |
| ss_cold | -10.7 to +47.8 | +8.5 |
| ff_cold | -17.6 to +56.4 | +5.7 |
| ff, 85 C, 1.08 V, wcs | -18.5 to +36.1 | +40.2 |
| ff, 85 C, 1.32 V, bcs | -24.5 to +40.0 | +44.9 |
| fs, 85 C, 1.08 V, wcs | | +27.7 |
| sf, 85 C, 1.08 V, wcs | | +12.2 |

At the locked corners the nominal need sits inside the range. Over 30 mismatch seeds at tt
(`make spread`, the design note on the restorer's spread) the need has a sigma of 5.44 uA about
a mean of 7.29 uA, mostly the match of the timing copy against Isub (two 600 uA paths). Four
sigma and 5 uA of dark current either way then span -19.5 uA to +34.1 uA, past the negative end
at tt (-16.7 uA) and further past it at ss_cold (-10.7 uA). Every one of the 30 seeds held the
baseline within 0.99 mV, so only the tail is short. At ff process and 85 C the nominal need is
out of range as well. There
the timing copy carries 638 uA against 599 uA of Isub (ff, 85 C, 1.08 V, wcs), because the
mirror's input falls to 0.24 V. The diode leg's bottom then sits at 0.235 V with its servo at the
rail and its cascode in triode, while the copy's bottom sits at 0.305 V, so the copy ratio is
lost. At tt both bottoms sit at 0.271 V. With the restorer at the end of its range, `trigger`
(no mismatch) read the baseline 62 mV and 49 mV above `vref_t` at the two ff crossings, and still
counted all ten pulses. This is listed in the pending list. Mending it in the restorer needs both
ends of its range to move, since the sink's top end already sets the margin at ss_cold. Mending
it in the mirror means a lower copy drain voltage at hot, fast corners, in the drawn cell.
