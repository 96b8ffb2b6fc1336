# Energy linearity at the cold corners

## What failed

The `inl` row holds at tt, ss_hot and ff_cold but not at ss_cold, where the 100 pC peak falls about
6% short of the line through the small charges.

| corner | INL | full scale | timing TIA baseline |
|---|---|---|---|
| tt | 0.71% | 531 mV | 744 mV |
| ss_hot | 0.45% | 527 mV | 920 mV |
| ss_cold | 1.61% | 504 mV | 466 mV |
| ff_cold | 0.93% | 530 mV | 668 mV |

## Cause

The block testbench with an ideal input stage shows the same compression at ss_cold (5.23 mV/pC at
10 pC, 5.00 mV/pC at 100 pC), so it comes from these cells. Two effects add up:
- The idle ratio of the timing copy moves with the corner (0.981 at ss_cold, 1.002 at tt, 1.022 at
  ss_hot in `design/branches/mirror_dc.py`), because the offset on the diode cascode gate that
  cancels the DIBL at tt over-corrects where the diode cascode is well saturated. At ss_cold the
  timing TIA therefore idles near 0.47 V instead of 0.70 V.
- From that low baseline the output has further to slew before the input clamp conducts, so the
  timing input collapses at the leading edge of a 100 pC pulse. The timing copy leaves saturation
  and takes charge from the shared gate line, which the energy copy then misses.

## Next cut

- Give the diode leg a cascode whose drain sits near the copies' drains, or bias `vcn` from the
  input current, so that the idle ratio no longer depends on an offset tuned at one corner.
- A fast local clamp on the timing input, independent of the TIA output (see the note on the timing
  input clamp).
