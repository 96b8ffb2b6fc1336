# Timing input clamp at large charges

## What failed

The timing TIA must hold its input at 0.60 V or above while the timing copy sinks 2.3 mA at
100 pC, so that the copy stays in saturation. In the block testbench, where the charge reaches the
mirror with only its 1 ns rise time, the input still dips at the leading edge of a large pulse.

| charge | lowest input, first 20 ns | lowest input after 20 ns |
|---|---|---|
| 1 pC | 0.65 V | 0.66 V |
| 10 pC | 0.32 V | 0.65 V |
| 100 pC | 0.12 V | 0.59 V |

## Cause

The clamp is an NMOS follower from vdd12 whose gate is the TIA output, so it only acts once the
amplifier has slewed its output up. The output carries Cout for the second shaping pole, and the
loop needs 5 ns to 10 ns to get there, while the pulse delivers several pC in that time into an
input node of about 2 pF. A passive clamp with a fixed gate bias cannot help, because it would have
to go from a negligible leak at 0.70 V to 2.3 mA at 0.60 V, and the subthreshold slope allows a
ratio of only about 20 over 100 mV.

## What was tried

- A drive node split from Cout by a 5 kOhm rppd, with the clamp gate on the fast side. The dip got
  no better, because the larger clamp added its own capacitance to the input.
- A level shifter and a trip stage pulling the gate of a PMOS clamp to ground. This relaxed into an
  oscillation at 1 pC and was dropped.

## Status

The follower on the output is kept. In the whole channel the input stage adds its own pole of a
few ns, and `linearity` reads 270 mV of Vds - Vdsat on the timing cascode and 160 mV on a bottom
unit at 100 pC at tt, so the copy stays saturated there. The next cut should look at a local fast
loop (a small flipped-voltage follower) that holds the input without going through Cout.
