# Mirror copy offset at idle

## What failed

In the first cut of `mirror` the timing copy ran 2.5% to 3.6% above the input current at the
0.6 mA idle point. Isub cancels only the nominal 0.6 mA, so the excess (15 to 22 uA) flowed through
RT and put the timing TIA output at about 0.98 V, near its rail, with the input pulled to 0.66 V.

## Cause

The diode leg takes its gate from its own cascode drain, so that cascode drains at `min`, about
0.33 V at idle, while the copy cascodes drain at 0.7 V (timing) and 0.8 V (energy). With a single
`vcn` the diode cascode either sits in triode or, when saturated, needs about 20 mV more Vgs than the
copies through DIBL. Either way its bottom device sees a lower Vds than the copies. The 5:1 current
range leaves no window in which one fixed `vcn` keeps every bottom device and every cascode
saturated from 0.6 mA to 2.9 mA.

## Fix

- The diode cascode gets its own gate line `vcnd`, 34 mV above `vcn`. The 10 uA from `ib` drops it
  across a 3.4 kOhm rppd (`XRshift`) before it reaches the replica, and each line has its own
  cap_cmim.
- The replica's triode device (`XMrb`) was sized so that the copies drain near 0.27 V at idle.

The copy ratio at 0.6 mA is now 1.002 at tt in `design/branches/mirror_dc.py`, and the energy copy
stays linear to 0.27% (tt) and 0.41% (ff_cold) from 0.6 mA to 2.9 mA in DC. The bottom devices enter
triode near the 2.9 mA peak, but they all see the same Vds, so the energy ratio still holds.

| corner | copy ratio at 0.6 mA | timing TIA baseline in the channel |
|---|---|---|
| tt | 1.002 | 744 mV |
| ss_cold | 0.981 | 466 mV |
| ss_hot | 1.022 | 920 mV |
| ff_cold | 0.995 | 668 mV |

## Still open

The offset is right at tt only. At ss_cold the diode cascode is well saturated and the offset
over-corrects, and at ss_hot `min` is low enough that the diode cascode sits in triode again.
Widening the diode cascode by 1.5 instead of the offset keeps the idle ratio within 0.4% at every
corner, but lowers `vcn` so far that the energy copy's DC linearity degrades to 1.2% to 1.6%. The
next cut should servo the diode cascode gate so that its bottom Vds equals the timing copy's at idle,
with a slow loop that the pulses cannot move, or bias the cascode line from the input current.
