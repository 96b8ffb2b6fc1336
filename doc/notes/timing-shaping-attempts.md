# Timing TIA shaping attempts

The present timing TIA (see the note on the timing SNR) came after the attempts below. Each was
run on the schematic channel with `design/branches/timing_tia.py --cell` on an edited copy of the
cell, which repeats the `snr` testbench's analyses and adds the 50 fC step, the `timing_loop`
return ratio and the model bench's two-pole fit. Figures marked `signoff sim` are from that
command with `--schematic --samples 0`.

## Output RC after the amplifier

With RT = 26 kOhm and CT = 0.385 pF we put a low-pass between the amplifier node and `out`:

| RC | Cout | SNR ff_hot | peak ff_hot |
|---|---|---|---|
| none | 9.6 pF | 21.74 dB | 22.2 mV |
| 1.5 kOhm, 6.7 pF | 9.6 pF | 21.75 dB | 16.6 mV |
| 5 kOhm, 2 pF | 9.6 pF | 21.99 dB | 18.3 mV |

Cause: above the loop's crossover (about 7 MHz) only Cout holds the amplifier node, so a large
capacitor behind a small resistor adds to Cout and slows the loop itself. A small capacitor is
loaded instead by the restorer's input (20 kOhm into a 1.3 pF gate) and the comparator gate, and
its pole falls near 28 ns.

A later version with RT = 28 kOhm, CT = 0.28 pF, 7.2 pF and 5 kOhm with 2.7 pF met every figure
(22.04 dB at ff_hot), but `signoff sim ... trigger` stopped with "Timestep too small ... trouble
with node ibias_hv" (or `ibias_lv`) at tt, ss_hot and ss_cold, at a comparator edge or during the
threshold run. With CT = 0.29 pF it had stopped at ff_hot instead, and passed there with a 2.5 ns
maximum step. The failing cases passed with a 6 Ohm resistor in place of the 5 kOhm or with the
RC capacitor 2% smaller, and a run at tt with 0.1 ns steps showed a clean comparator edge with
no chatter. We take it to be a numerical weakness of the 5 ns step at the comparator's
regeneration once its input sits behind a few kilohms, not a fault of the circuit.

Fix: no resistor between the amplifier and `out`; the third pole went into the loop (below).

## Input capacitor with lighter damping

2 pF from the input to ground, an L = 2 um pair, 7.2 pF, CT = 0.25 pF and RT = 32 kOhm gave
22.25 dB to 23.00 dB at the five corners with 65 to 75 degrees of margin. `signoff sim ... model
--corner tt` then stopped with "the fit of timing failed": the two-pole fit missed by 27.7%
against the bench's 25%. The extra pole makes the loop's poles a lightly damped pair, which peaks
near 5 MHz to 9 MHz at ff_cold, and two real poles cannot follow it. The cell before this revision
fits within 16.8% at ff_cold (`signoff sim ... model`).

Fix: 1 pF with CT = 0.5 pF, which keeps the fit at 19.1% at ff_cold, and the fit is now printed
by every `timing_tia.py` run:

| Cin | Cout | CT | SNR ff_hot | SNR ff_cold | fit ff_cold |
|---|---|---|---|---|---|
| none | 9.6 pF | 0.28 pF | 21.91 dB | 21.97 dB | 19.8% |
| 1 pF | 9.6 pF | 0.5 pF | 22.03 dB | 22.38 dB | 19.0% |
| 1 pF | 9.6 pF | 0.4 pF | 22.10 dB | 22.41 dB | 22.4% |
| 1 pF | 12 pF | 0.4 pF | 22.03 dB | 22.51 dB | 22.3% |
| 2 pF | 7.2 pF | 0.45 pF | 22.16 dB | 22.44 dB | 23.8% |

All rows have RT = 28 kOhm and the long XMps below.

## Power-up clamp pull-down

At ff_hot the clamp's sense PMOS (L = 0.13 um) leaked 70 nA at idle, which held XMcn's gate
at 70 mV, so the clamp loaded the input with about 15 kOhm below a few megahertz and took peak.
A 100 kOhm pull-down in place of 1 MOhm removed it, but `signoff sim ... startup --corner ss_cold`
then stopped in its 1 us case with "Timestep too small ... trouble with node ibias_hv" at
1.47 us. We did not find the mechanism.

Fix: 1 MOhm kept and XMps lengthened to 0.5 um, which cuts the leakage to 8 nA at ff_hot. With
RT = 32 kOhm and nothing else changed, the 100 fC peak at ff_hot rose from 23.2 mV to 26.2 mV.

## Other levers

- Twice the tail current (310 uA) moved the SNR at ff_hot from 21.96 dB to 21.99 dB and dropped
  the loop gain there from 21.6 dB to 17.7 dB, because the pair's gds grows faster than its gm.
- A degenerated pair (split tail, 4 kOhm between the sources, 3.4 pF to 4.8 pF) fitted within
  4% to 14%, but gave 21.6 dB to 21.7 dB at ff_hot, with the loop gain down to 17 dB there.
- With the output RC and RT = 32 kOhm the pedestal residual at ss_hot reached 0.87 mV against the
  1 mV row, because the residual grows with the transimpedance. RT = 28 kOhm holds it at 0.79 mV.
