# Energy linearity at the cold corners

## What failed

The `inl` row held at tt, ss_hot and ff_cold but not at ss_cold, where the 100 pC peak fell about 6%
short of the line through the small charges.

| corner | INL | full scale | timing TIA baseline |
|---|---|---|---|
| tt | 0.71% | 531 mV | 744 mV |
| ss_hot | 0.45% | 527 mV | 920 mV |
| ss_cold | 1.61% | 504 mV | 466 mV |
| ff_cold | 0.93% | 530 mV | 668 mV |

## Cause

The timing input collapses at the leading edge of a large pulse (see the note on the timing input
clamp), and the timing copy leaves saturation. We first blamed the shared bottom gate line, but the
block testbench at ss_cold points to the cascode gate line:
- With the servo of the mirror note in place, the block INL at ss_cold was still 1.06%.
- With the timing copy drain held at 0.70 V by a source, it fell to 0.39%.
- With the energy cascode on its own low-pass copy of `vcn`, it fell to 0.06%, although the timing
  input still dropped to 0.05 V at 100 pC.

The 350 um timing cascode shares `vcn` with the one-unit energy cascode. When its drain and source
collapse, its gate charge changes by more than the 1.35 pF on `vcn` can absorb. In the channel at tt
`vcn` swings by 106 mV during a 100 pC pulse, and the energy cascode's source moves with it.

## Fix

- The energy cascode XMec takes its gate from `vcne`, a 200 kOhm rppd and 5 pF low-pass copy of
  `vcn` (1 us). In the same 100 pC pulse at tt `vcne` moves by 2.1 mV.
- The low baseline at ss_cold is gone because of the diode cascode servo in `mirror`.

## Results

`linearity` testbench, schematic, with the input stage and bias cell as they stood at the last run:

| corner | INL | full scale | lowest timing copy headroom at 100 pC |
|---|---|---|---|
| tt | 0.207% | 546 mV | 143 mV |
| ss_cold | 0.216% | 549 mV | 130 mV |
| ss_hot | 0.221% | 513 mV | 171 mV |
| ff_cold | 0.247% | 551 mV | 123 mV |

The stretch row (0.5%) also holds at every corner.

## Full-scale margin

The full scale at ss_hot was only 2.7% above the 500 mV row (504 mV with the previous input stage).
There the diode cascode sits in triode, the servo raises `vcnd` to 0.83 V, and at higher currents
the diode bottoms then see more Vds than the energy bottom. The energy gain over the pulse drops to
0.0365 (0.0389 at tt) in `design/branches/mirror_dc.py`. Doubling XRshift lowers the copy drains by
only 11 mV at ss_hot and raised the DC INL of the energy copy to 0.47% (tt) and 0.51% (ff_cold), so
it was not kept.

RE is now 18.4 kOhm and CE 2.75 pF, so tau_E stays 49 ns. With the extracted core, `linearity` at
ss_hot gives 545.6 mV of full scale (9% above the row) and 0.214% INL, and ff_cold, the corner
with the largest gain, 583.5 mV on the schematic core, which keeps the output under 0.89 V at
1.32 V. The project row `full_scale_margin` holds 525 mV at every corner.

## Superseded

The plain cascode mirror (design note on the mirror copy ratio at hot, fast corners) has no `vcn`
or `vcne` line. Its cascodes take their gates from the mirror input, a low-impedance node, and
`linearity` on the schematic (`signoff sim`) gave 0.216% INL at tt, 0.227% at ss_cold and 0.247%
at ff_hot, with the timing cascode out of saturation at the 100 pC peak at ss_cold.
