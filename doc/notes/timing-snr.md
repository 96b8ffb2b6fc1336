# Timing SNR at 100 fC

The timing TIA is a single-stage amplifier (NMOS pair, PMOS mirror load, 150 uA tail) with
RT = 28 kOhm and CT = 0.5 pF in its feedback, 9.6 pF on its output and 1 pF on its input. The
two capacitors give the loop two poles of its own beside RT CT, and in `timing_tia.py` the 100 fC
pulse peaks 57 ns (ff_cold) to 77 ns (ff_hot) after it starts. RT sets the 100 fC peak near 23 mV
at ff_hot, which the ramp noise margin needs, and CT sets the damping at ff_cold, where the loop
is fastest.

The project holds two rows of its own beside the specification's 20 dB: the SNR at 100 fC must be
at least 21.5 dB, and the `ramp` noise margin (the 50 fC threshold step, less the pedestal
residual, less five times the rms output noise, worst trim end) at least 1 mV, at all five locked
corners. The cell is designed for 22.0 dB and 1.3 mV on the schematic, because the extracted core
moves the SNR by about 0.1 dB.

## Noise budget

`design/branches/timing_tia.py --budget` repeats the `snr` testbench's analyses on the whole
schematic channel and sums each device's noise terms at the timing output (10 kHz to 1 GHz).
With the cell before this revision (RT = 20 kOhm, CT = 0.5 pF, 9.6 pF, no input capacitor):

| cell | tt | ff_hot |
|---|---|---|
| `aux_amp` | 44.0% | 41.7% |
| `mirror` | 32.2% | 32.2% |
| `rgc` | 10.6% | 10.9% |
| `restorer` | 5.9% | 5.7% |
| `bias` | 3.6% | 4.0% |
| `pedestal` | 2.7% | 3.4% |
| sensor series resistance | 0.7% | 0.6% |
| `tia_timing` | 0.2% | 1.5% |
| total | 1.80 mV | 1.53 mV |

By kind, channel thermal noise is 46%, resistor body noise 18%, flicker noise 16% and induced gate
noise 14% at both corners. The aux amplifier's share is the series noise at `in`, which the sensor
turns into a current that rises with frequency. Everything else is shunt noise at the timing
input: the mirror units, IB and Isub in `rgc`, and the currents that the restorer and the pedestal
inject, whose bias lines come from `bias`. Slower shaping removes only the first part.

With the present cell the budget is `mirror` 40.9% (42.5% at ff_hot), `aux_amp` 30.7% (27.6%),
`rgc` 12.0% (12.5%), `restorer` 7.5% (7.1%), `bias` 4.7% (5.0%), `pedestal` 3.6% (4.6%) and the
TIA 0.2% (0.3%), with flicker noise at 22% to 24%.

## Shaping

`design/branches/timing_shaping.py` adds ideal poles to a `timing_tia.py` run of the old cell and
refilters its output spectrum and pulse. At ff_hot the best of these was 22.36 dB (two more poles
of 15 ns) against 21.58 dB as simulated, and three real poles of 15 ns in place of the two TIA
poles gave 22.30 dB. At tt the same changes gave 22.64 dB and 22.58 dB against 21.79 dB. So the
shunt noise limits what any shaping gains to about 0.8 dB, far from the 3 dB that the plan
estimated, and each slower shaping also lowers the peak in millivolts.

The present cell gets there in three steps:
- RT from 20 kOhm to 28 kOhm raises the peak nearly in proportion, and the ramp noise margin with
  it, since the step and the noise scale together. The pedestal residual scales too, which sets
  the limit (0.79 mV at ss_hot against the 1 mV row).
- The power-up clamp's sense PMOS leaked 70 nA at ff_hot, which turned the clamp into a 15 kOhm
  shunt on the input and cost about 11% of the peak there. It is now 0.5 um long (see the note on
  the timing input clamps).
- 1 pF on the input adds a pole inside the loop. More capacitance or less damping gains up to
  0.2 dB more at ff_hot, but the model bench fits the timing branch with two real poles and stops
  above a 25% miss, and a lightly damped loop at ff_cold misses by more. With CT = 0.5 pF the fit
  stays at 19.1% at ff_cold, against 16.8% before.

The design note on the timing shaping attempts records what did not work, among them a low-pass
between the amplifier and `out`.

## Results

Every figure is from `signoff sim signoff/kiesipm.toml BENCH --corner CORNER --schematic
--samples 0` with the present cell (schematic throughout, the mirror as a plain cascode).

| corner | `snr` (dB) | peak (mV) | noise (mV) | `ramp` noise margin (mV) | residual (mV) | `timing_loop` (deg) |
|---|---|---|---|---|---|---|
| tt | 22.34 | 26.66 | 2.036 | 2.52 | 0.62 | 77.7 |
| ss_hot | 22.05 | 23.77 | 1.877 | 1.70 | 0.79 | 84.4 |
| ss_cold | 22.74 | 27.38 | 1.998 | 3.03 | 0.67 | 80.1 |
| ff_cold | 22.38 | 28.21 | 2.144 | 2.92 | 0.42 | 74.4 |
| ff_hot | 22.03 | 23.28 | 1.844 | 1.93 | 0.49 | 85.9 |

With the cell before this revision the same commands gave 21.81 dB at tt, and at ff_hot a noise
margin of 1.16 mV (residual 0.36 mV, noise 1.530 mV).

Further runs of the present cell, by the same command:
- `trigger`: no missed or extra pulse at any of the five corners, with the 50 fC step at 11.7 mV
  (ff_hot) to 14.1 mV (ff_cold).
- `startup` at ss_cold: 6.70 us, timing input at most 1.12 V (1.14 V before).
- `power` at tt: 15.05 mW. The TIA's current is unchanged.
- `model`: the two-pole fit of the timing branch misses by 11.2% (ff_hot) to 19.1% (ff_cold), and
  the energy peak agrees within 1.54% to 2.02%.

`design/branches/input_dip.py` at tt with 100 pC gives a lowest timing input of 0.194 V and 42 ns
below 0.60 V, as before this revision (0.195 V, 45 ns), so the low clamp is still short of its aim.
300 ns after the pulse the timing output stands 88 mV above its baseline, against 48 mV before,
because RT is larger.

Not run with the present cell: `jitter`, `channel`, `events`, `dark_current`, `baseline`, the
other benches of the channel, the mismatch rows, the crossed corners and anything on the
extracted core.

## Jitter bound at 1 pC

The series noise at `in` sets a floor under the timing jitter that no shaping can pass. The sensor
turns a voltage noise e_n at `in` into a current noise e_n 2 pi f C_d at the timing input, and the
charge pulse of the sensor model (rise 1 ns, decay 40 ns) has the spectrum
Q / ((1 + j w tau_r)(1 + j w tau_d)). The Cramer-Rao bound on the arrival time of a known pulse in
this noise is

    sigma_t >= e_n C_d sqrt(tau_r + tau_d) / Q

which is 0.0648 ps per pV/rtHz at 1 pC on 320 pF. With the aux amplifier's series noise from its
design note (schematic, 1.17 nV/rtHz at 20 MHz to 1.33 nV/rtHz at 1 MHz at tt, 1.41 to 1.59 at
ss_hot) the bound is 76 ps to 86 ps rms at tt and 91 ps to 103 ps at ss_hot. This is hand
arithmetic on the simulated noise density, not a simulation. It counts only the series noise, so
the shunt noise at the timing input (the mirror, IB, Isub, the restorer and the pedestal, about
two thirds of the output noise in the budget above) raises it further. The 20 ps stretch row lies
below it by a factor of four at least, so no shaping of this channel can meet it; a quieter input
stage or a smaller sensor would be needed. The `jitter` bench prints the leading-edge estimate of
the present shaping, which the datasheet gives beside the stretch row.

## Earlier cuts

The timing TIA as first drawn (RT = 20 kOhm, CT = 1 pF, 2.4 pF) gave 13.7 dB at tt, because the
series noise at `in` turned into current by the 320 pF sensor rises with frequency up to the TIA's
poles. A quieter trim source, then the present aux amplifier, brought it to 18.4 dB, and a sweep
of Cout and CT at tt (`design/branches/snr_sweep.py`) flattened near 20 dB, from which 9.6 pF and
0.5 pF were chosen. That cell read 21.0 dB at tt and 21.3 dB at ss_hot in the `snr` testbench.

## Bench notes

- `.noise` does not run under KLU, so `snr` and `jitter` select the sparse solver, from the
  operating point that the temperature continuation seeds.
- A `save` list ahead of the noise analysis leaves it with no data, so the decks save their
  transient nodes after it.
- The rppd devices report body thermal and 1/f terms in the per-device noise summary.
- The whole-device entry of ngspice's noise summary is sometimes an input-referred figure (the
  comparator's tail read 26 mV), so `timing_tia.py` sums each device's own terms instead.
