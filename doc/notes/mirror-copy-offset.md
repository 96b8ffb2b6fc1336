# Mirror copy offset at idle

## What failed

Isub cancels only the nominal 0.6 mA, so any error in the timing copy's idle ratio flows through
RT and moves the timing TIA baseline by 12 mV per 0.1%. The first cut fixed the diode cascode's own
gate line `vcnd` 34 mV above `vcn`, which was right at tt only:

| corner | copy ratio at 0.6 mA | timing TIA baseline in the channel |
|---|---|---|
| tt | 1.002 | 744 mV |
| ss_cold | 0.981 | 466 mV |
| ss_hot | 1.022 | 920 mV |
| ff_cold | 0.995 | 668 mV |

## Cause

The diode leg takes its gate from its own cascode drain, so that cascode drains at `min`. At idle
`min` is only 0.06 V (tt), 0.16 V (ss_cold) and 0.02 V (ss_hot) above the copy drains. The diode
cascode therefore moves between triode and weak saturation over the corners, and its Vgs at a
given current changes in a way that no fixed offset follows.

## Fix

A slow servo in `mirror` now sets `vcnd` so that the diode bottom sees the timing bottom's Vds.
- The amplifier is an HV PMOS pair (gates `nd` and `nt`) with 100 kOhm source degeneration and a
  cascoded NMOS load whose cascodes share `vcn`. It integrates on 20 pF at `vcnd`, which puts its
  unity gain near 60 kHz.
- Its tail is the 10 uA of `ibhv`. The tail sits one HV PMOS Vgs and the degeneration drop above the
  copy drains, about 1.7 V, so it also serves as `vhv` for the energy HV cascode. The long LV diode
  and the HV diode that made `vhv` are gone.
- The load leaves a systematic offset of about 3 mV, which is nulled by making XRsa 0.5% longer
  than XRsb.
- With `vcnd` at ground the diode cascode is off, `min` rises to the input stage's rail and both
  servo inputs sit at ground. In `design/branches/powerup.py` the integrator took 22 us to leave
  that state. An HV NMOS (XMst, gate `min`, source `vcnd`) now charges `vcnd` while `min` is a
  threshold above it. `min` now comes down within 3 us of the supplies, and the timing baseline
  then settles to 20 mV with the servo's own time constant, 20 us after the supplies at tt and
  ss_cold and 15 us at ff_cold.

`design/branches/mirror_dc.py` sweeps the input with `vcnd` held at its idle value, as it is during
a pulse:

| corner | timing ratio at 0.6 mA | energy copy INL, 0.6 mA to 2.9 mA | timing baseline in the channel |
|---|---|---|---|
| tt | 1.0008 | 0.37% | 704 mV |
| ss_cold | 1.0000 | 0.23% | 689 mV |
| ss_hot | 1.0030 | 0.26% | 718 mV |
| ff_cold | 1.0003 | 0.39% | 704 mV |

The baseline figures are the channel operating point with vtrim at 1.95 V (`design/branches/channel_op.py`).
The `baseline` testbench reads a shift of 1.29 mV (tt), 0.73 mV (ss_cold), 1.82 mV (ss_hot) and
1.08 mV (ff_cold) over the trim range. `timing_loop` at ss_hot now has 17.2 dB of loop DC gain
(6.6 dB before) and 89.6 degrees of margin.

## Limits

- At ss_hot the diode cascode is still in triode at idle, so the servo drives `vcnd` to 0.83 V and
  leaves 0.3% of ratio error. The energy gain at ss_hot drops by about 5% for the same reason
  (see the note on energy linearity).
- A 100 pC pulse moves `vcnd` by 1.1 mV at tt while the timing copy is out of saturation. The timing
  output is still 6 mV above its baseline 400 ns after the pulse, and the rest decays with the
  servo's time constant of about 2.5 us.
- At ss_hot the servo needs more than 25 us to settle after power-up, because its loop gain is low
  while the diode cascode is in triode. Benches that start from the operating point do not see this.
- The servo's random offset adds to the mirror's own mismatch at about 12 mV of baseline per mV.
  The trigger and ramp rows over mismatch samples have not been rerun.

## Superseded

The servo, its start-up device and the `vcn` line were removed when the mirror became a plain
cascode, because at ff process and 85 C the diode cascode had no room left (design note on the
mirror copy ratio at hot, fast corners).
