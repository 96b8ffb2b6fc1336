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

## Stalls at 2 ns

The crossed-corner run and the 30-seed spread at commit fef9258 lost three `trigger` runs to
"timestep too small" in the 2 ns pulse record, each at a comparator edge and each reported at the
HV bias reference `ibias_hv`: seed 7 at ss_cold at 8.035 us, seed 6 of sf, -20 C, 1.32 V, bcs at
11.03 us and seed 8 of fs, -20 C, 1.32 V, bcs at 7.097 us (a rising or a falling edge of `out_t`).
`ibias_hv` itself moves by under 1 uV there. Run by hand from their sign-off folders:

| change to the pulse record | seed 7, ss_cold | seed 6, sf cold | seed 8, fs cold | CPU time |
|---|---|---|---|---|
| none | stall | stall | stall | 81 s to 96 s |
| `itl4=40` | stall at the same point | | stall at the same point | |
| 1 ns steps | passed | passed | passed | 140 s to 147 s |
| `chgtol=1e-16` | passed | passed | passed | 118 s to 127 s |
| `trtol=1` | | passed | passed | 111 s to 116 s |

More Newton iterations do not help, so the stall is a point where no step converges from the
predictor that a long step leads to, not a slow convergence. The passing runs give the same ten
pulses with edges within 0.05 ns. The pulse records of `trigger` and `dark_current` now set
`trtol=1`, which shortens the steps where the truncation error is large, that is at the edges,
and costs about 35% more time in those records. The same run of seed 8 (fs cold) with the option
set in the deck's control block passed in 120 s. We have not found which device model fails to
converge at those points.

## Result

`.ci/run` on a clean clone, with both configurations at the five locked corners and every row,
sample and fault (user and system time of the whole script under `/usr/bin/time`, so the
simulation alone took less):

| commit | wall time on 8 cores | CPU-minutes |
|---|---|---|
| bc7ee43 | 23.7 min | 118 |
| 9217c27, with `trtol=1` in the pulse records | 23.2 min | 122 |

The benches that stay long do so for their figure: `startup` runs 40 us to see the pedestal's
bypass let go, and `events_tt` and `baseline_sag` run a long event train at tt alone.
