# Time steps of the channel benches

## What failed

The last sign-off at four corners took 32 minutes on 8 cores and 196 CPU-minutes of simulation, and
a fifth corner would have brought it near 245, past what a 2-core machine can finish within CI's
limit. Most of that time went into fine steps that no figure reads: `trigger` and
`dark_current` held 0.5 ns through their whole records, `ramp` 20 ns through 400 us of trim
ramp, and `linearity`, `snr` and `jitter` stepped finely through 2 us of idle baseline before
their charge.

## Fix

- `trigger` and `dark_current` step at up to 2 ns through their pulse records, which only count
  comparator pulses. The records that set the thresholds keep 0.5 ns.
- `ramp` steps at up to 200 ns through the trim ramp, whose figures are the highest timing output
  and the comparator's pulses.
- `linearity`, `snr`, `jitter` and `energy_gain` place their charges 0.2 us after the operating
  point and start their records 50 ns before.
- The circuit faults aim at the short `energy_gain` bench.

At tt (extracted core, `signoff sim`, one run each, old settings against new, with 5 ns in the
pulse records of `trigger` and `dark_current`):

| testbench | CPU time before | CPU time after | figures |
|---|---|---|---|
| `trigger` | 208 s | 77 s | identical |
| `dark_current` | 330 s | 92 s | baseline offset 0.0741 mV against 0.0755 mV, 0 errors |
| `ramp` | 189 s | 85 s | noise margin 1.544 mV against 1.543 mV, residual 0.490 mV against 0.490 mV |
| `linearity` | 235 s | 80 s | identical |
| `snr` | 81 s | 23 s | identical |
| `jitter` | 211 s | 78 s | 449.7 ps against 449.3 ps |

## Stalls at 5 ns

The first 30-seed spread at ss_cold (`make spread`) lost 3 of 30 seeds to "timestep too small"
at the HV bias reference `ibias_hv`, each within 0.1 us after the start of a charge in the 5 ns
pulse record of `trigger`. The bench's charge is a B source, which registers no breakpoint, so a
long step could cross the pulse's start. Run again by hand, seed 11 passed with 2 ns, 1 ns and
0.5 ns steps, with the same ten pulses at the same times within 1 ns. The charge model in
`benches/sensor.spice` now carries a PWL source with a corner at the pulse's start, which puts a
time point there, and seed 11 then passed with 5 ns steps and the same ten pulses.

With the timing TIA's new shaping the 5 ns record stalled the same way at tt and ss_hot even with
the marked start (at tt 40 ns after a pulse's start, where the comparator switches), and at ff_hot
before it, and 5 pF of board capacitance on the bias input did not help at tt. With 2 ns those
three runs and the three seeds of ss_cold passed (run by hand from their sign-off folders, with the
marked start), so the pulse records now step at up to 2 ns. A `trigger` run then takes 80 s to
90 s of CPU.

## Result

`.ci/run` on a clean clone of commit bc7ee43, with both configurations at the five locked corners
and every row, sample and fault, took 23.7 minutes of wall time on 8 cores and 118 CPU-minutes
(user and system time of the whole script under `/usr/bin/time`, so the simulation alone took
less). The benches that stay long do so for their figure: `startup` runs 40 us to see the
pedestal's bypass let go, and `events_tt` and `baseline_sag` run a long event train at tt alone.
