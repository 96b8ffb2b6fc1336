# Behavioural model

`model/kiesipm.va` is the channel as OpenVAF compiles it, built from continuous-time pieces only.
The pin current flows through the input impedance to an internal node held at the trim voltage,
so the `vtrim` pin draws no current, and each branch is a chain of first-order sections driven by
that current:

- Input impedance: `r_in` in parallel with `l_loop`, then `l_series`. Below a few megahertz the
  aux amplifier's gain makes the input look like `l_loop` (about 280 nH at tt), the plateau
  `r_in` (about 9.5 ohm) holds from 10 MHz to 30 MHz, and `l_series` carries the rise above it.
- Timing branch: `gain_t` with poles `tau_t1` and `tau_t2`, limited to `swing_t` above `vref_t`.
  The restorer is left out, because its loop is far slower than an event, so the model's baseline
  sits at `vref_t`.
- Energy branch: `gain_e` (the energy copy times RE) with poles `tau_e` (RE CE) and `tau_m`, the
  AC coupling `tau_ac` as the difference between the shaped signal and its slow average, and the
  TIA's static limit `swing_e` with its sharpness `knee_e`.
- Discriminators: a state node that relaxes with `tau_comp` towards a tanh of the input against
  the threshold, leaned by the state through the hysteresis, with a tanh width of an eighth of the
  hysteresis so that the state is bistable.

The model bench (`benches/model.py`) fits the parameters at its corner. One AC analysis of the
whole channel gives Zin, the timing and the energy transimpedances from the pin current, and a DC
sweep of both TIAs with their bias cell gives each output's limit. The bench then runs the
transistors and the model at 1, 3, 10, 30 and 100 pC and prints the worst relative error of the
energy peak, once for the model on ideal sources and once for a second model channel whose trim
pin, references and thresholds are driven through 1 kOhm.

## What the model leaves out

At 100 pC the transistors' peak falls 0.8% (tt) to 2.1% (ss_hot) below the model's, and the model
bench's worst error is always that point. The energy TIA is linear to within 0.02% up to 0.73 V
above `vref_e` in its DC sweep. In `design/model/copy.sp` (the input stage and mirror with both TIA
inputs held, run once by hand at tt with the header and cells of a sign-off run) the energy copy
follows the input current's peak with the same ratio, 1/26.1, at 1 pC and at 100 pC, but that peak
is 21% above the linear one at 100 pC, so the input stage changes the pulse's shape at large
charge. We take the loss to come from those large-signal dynamics of the input stage, which the
linear model does not carry. The transistors' INL (0.21% to 0.26%) has the same origin, while the
model's INL over fine steps is near zero, so the model must not be used to predict INL.

With the plain cascode mirror the loss at 100 pC grew to 2.5% (tt) and 2.7% (ff_hot) in the model
bench (extracted core, `signoff sim`), against 3% allowed. We split it at ff_hot with the circuit
of `design/model/copy.sp` run by hand (extracted core), filtering the two currents with the energy
TIA's 50.6 ns pole and comparing each 100 pC peak with a hundred times the 1 pC peak. The energy
TIA input was first held at `vref_e`, then driven by the TIA as built, then by an ideal amplifier
for the diagnosis only:

| signal | 100 pC peak against 100 times the 1 pC peak |
|---|---|
| current into the pin, filtered | 0.977 |
| energy copy into the held TIA input, filtered | 0.970 |
| energy TIA output, the TIA as built | 0.972 |
| energy TIA output, an ideal amplifier with the kit's RE and CE | 0.972 |
| energy TIA output, an ideal amplifier, resistor and capacitor | 0.970 |

Most of the loss is already in the pin current, which rises faster than linear at 100 pC (its peak
is 1.26 times the linear one) and gives back part of its charge later than the energy shaping
reads it. The mirror adds about 0.7%, and the energy TIA and its RE and CE none. The pin current
depends on the mirror through the input stage's drain, which now sits one cascode Vgs higher with
the cascodes' gates on it. We have not split a run of the servo mirror the same way, so what made
its loss smaller at tt (0.84%) is not known.

With the timing TIA of the fifth-corner revision (RT = 28 kOhm, 1 pF at its input), the sign-off
at five corners (CI of bc7ee43, extracted core) gives 2.11% (tt), 2.11% (ss_hot), 1.70% (ss_cold),
2.12% (ff_cold) and 2.31% (ff_hot), worst at 100 pC in each case. The split above was not rerun
with that cell.

## Fit stall under the RE fault

With RE drawn a tenth as long (the planted fault), the energy fit first ran `tau_m` to zero and
stopped with a 45% error, so the bench gave no figure. The two poles enter the response
symmetrically, and the response has two nearly equal poles near 35 MHz, where a search started
from 50 ns and 3 ns slides along the valley. The fit now starts from four points and refuses a
parameter that has vanished, and the energy fit stops at 20 MHz, above which the mirror's excess
phase is no part of the model. Under the fault the fit gives `gain_e` = 72 ohm against 696 ohm at
tt, and both `full_scale` (141 mV) and `model_full_scale` (136 mV) fail.

## Timing branch

No row compares the model's timing branch with the transistors. One run by hand at tt, with the
parameters that the model bench fitted at 95b9106 and the timing threshold 9.85 mV above
`vref_t` (the transistors' 50 fC step in the trigger bench), gave a 50 fC step of 9.70 mV with no
timing pulse, one pulse for 100 fC (19.4 mV, rising 25 ns after the event starts) and one for
1 pC (184 mV against the transistors' 191 mV in the channel bench, rising after 10 ns).

## Step errors in the ToT record

The first run of `make tot-curve` used ngspice's default tolerances with 2 ns steps. Single
charges then came out up to 0.5% above the model's own line (70.8 pC at ff_cold), which read as
0.3% of INL on a model that is linear there, and the ToT moved in 2 ns steps. The record's runs
now use the gear method with `reltol=1e-5` and 0.5 ns steps, and the peaks lie on the line within
0.01%.
