# Timing baseline restorer

## What failed

The timing baseline is set by the difference between Isub and the timing copy, two 600 uA paths,
at 20 mV/uA through RT. Over the eight mismatch samples of `trigger_mismatch` the first cut's
baseline spread from 510 mV to 874 mV against a comparator input range of about 465 mV to 920 mV,
sensor dark current moved it by 18 mV/uA, and at ff process, 85 C and low supplies it sat at
929 mV on every sample.

## Design

- A folded preamplifier (NMOS pair at 2.5 uA, PMOS fold sources, 270 kOhm loads to ground) compares
  the timing TIA output with `vref_t`. Its output sits 0.75 V above ground at every supply, which
  keeps the integrator pair's headroom, and its gain of about 8 makes the error saturate near
  8 mV at the input. A railed output after a large event therefore counts as a few millivolts.
- An NMOS pair at 20 nA with a PMOS mirror integrates on 20 pF. The loop time constant is about
  3 us.
- The output is a cascoded, degenerated NMOS sink (0 to about 85 uA) against a 50 uA degenerated
  PMOS source, so the correction spans about -35 uA to +50 uA at the timing input.
- A power-on signal from vdd12 (10 pF up, 10 pF down, 1 MOhm) adds a 400 nA integrator tail for
  about 10 us, so a start far from balance settles in microseconds and not in hundreds.

The restorer settles the baseline to within 2 mV of `vref_t` at every corner in a DC operating
point (schematic, `design/branches/channel_op.py`). `trigger` prints the correction current
(`restorer_ua`) and the baseline offset, and the project rows `baseline_mismatch`, `dark_current`
and `dark_baseline` hold it. `design/restorer/offset.py` runs the correction over 30 seeds at tt
to compare its spread with the range above; it was not run yet.
