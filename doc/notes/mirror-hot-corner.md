# Mirror copy ratio at hot, fast corners

## What failed

At ff process, 85 C, 1.08 V and 2.97 V with wcs passives (the crossed-corner record, and the
locked corner `ff_hot` since) the wide-swing mirror lost its copy ratio at idle. The units' gate
line `min` fell to 0.24 V, the diode leg's servo railed with `vcnd` at 0.92 V and the diode
cascode in triode, and the diode bottoms drained at 0.235 V against 0.304 V for the timing copy.

| figure at ff_hot | wide-swing mirror with servo |
|---|---|
| timing copy at 0.6 mA input, mirror alone | 1.064 of the input |
| energy copy INL from 0.6 mA to 2.9 mA, `vcnd` held | 0.82% |
| timing baseline in `trigger` | 762 mV, 62 mV above `vref_t` |
| `linearity` INL and full scale | 0.852%, 531 mV |
| `snr` | 20.50 dB |

The mirror figures come from `design/branches/mirror_dc.py` (schematic), the others from
`signoff sim` at `ff_hot` with the extracted core. With the restorer at the end of its range the
baseline no longer followed `vref_t`, and 5 uA of dark current would have held the timing
comparator.

## Cause

The diode leg's cascode drains at `min`, one unit Vgs, and its source must sit at the copies'
drain voltage. That voltage must stay above the units' Vdsat at the 100 pC peak after it has
fallen by the cascodes' Vgs swing from idle to peak. From the gm/ID tables of the 14 um / 0.5 um
unit (1.7 uA/um at idle, 8.3 uA/um at the peak), 2 Vgs(idle) - Vgs(peak) - Vdsat(peak) is
+0.13 V at ss_cold, +0.01 V at tt and -0.11 V at ff_hot. At ff_hot no copy drain voltage fits.
We tried the lever the plan named, a lower `vcn` at that corner, with the mirror alone:

| `vcn` at ff_hot | timing copy at 0.6 mA | energy copy INL, `vcnd` held |
|---|---|---|
| 0.578 V (as designed) | 1.064 | 0.82% |
| 0.52 V | 1.029 | 1.64% |
| 0.48 V | 1.023 | 1.65% |
| 0.46 V | 1.023 | 1.41% |

The idle ratio improved only to 1.023, because the servo's own load cascodes share `vcn`, and the
energy copy then left saturation at the peak.

## Fix

The mirror is now a plain cascode. The diode leg's cascode is diode-connected, every cascode
(diode, timing and energy) takes its gate from the mirror input, and the bottom units take theirs
from the diode leg's drain `nd`. Each bottom therefore drains at the diode's own Vgs at every
current and corner, and no bias line or servo is needed.
- The servo and its 20 pF integrator, the start-up device XMst, the `vcn` generator and the energy
  cascode's filtered gate line are gone, and with them the bias cell's 10 uA `ib_mir` copy. The
  drawn mirror is 158.0 um x 153.0 um (334.5 um x 199.8 um before).
- The energy HV cascode takes its gate from two HV diodes and an LV diode on the 10 uA of `ibhv`,
  so `vhv` (1.57 V at ff_hot to 2.20 V at ss_cold) follows the cascode's own Vgs.
- The mirror input sits one cascode Vgs higher, 0.51 V (ff_hot) to 0.84 V (ss_cold) at idle and
  up to 1.04 V at 100 pC at ss_cold, which the input stage's headroom at the trim bottom takes.
- The timing copy now complies down to one unit Vgs and about 0.1 V. At 100 pC at ss_cold its
  cascode leaves saturation while the clamp holds the timing input at 0.60 V, and the gate charge
  it then draws from the mirror input is tens of femtocoulombs against 100 pC.

Mirror alone (`design/branches/mirror_dc.py`, schematic):

| corner | timing copy at 0.6 mA | energy copy INL, 0.6 mA to 2.9 mA |
|---|---|---|
| tt | 1.0008 | 0.054% |
| ss_cold | 0.9949 | 0.050% |
| ff_hot | 1.0082 | 0.067% |

The remaining idle error (-0.5% to +0.8%, 3 uA to 5 uA) comes from the cascodes' drain voltages:
the diode cascode drains at the mirror input, the timing cascode at the timing input.

The channel figures with the new mirror are in the README and the datasheet. At `ff_hot` on the
schematic (`signoff sim`), `linearity` gave 0.247% INL and 590 mV of full scale, `trigger` a
restorer correction of 5.7 uA and the baseline 0.31 mV from `vref_t`, and `snr` 21.60 dB.

## Testbench change

`ramp` and `jitter` had 1 TOhm shunts (`rshunt`) for the old mirror's operating point at the top
trim end. With the plain cascode the noise analysis's operating point failed with them at ff_hot
and ss_hot, and at ff_hot it converged without them at both trim ends, so they are gone.
