# Timing input clamps

## Power-up clamp

### What failed

While vdd12 and the bias come up, Isub (0.6 mA from the vdd33 domain) can reach the timing input
before the timing copy sinks it. The old clamp was a PMOS follower with its gate on the TIA output,
so it only worked once the amplifier was biased, and the input reached 1.34 V at ss_cold in the
`startup` testbench against the 1.2 V that the specification allows.

### Fix

The new clamp needs neither vdd12 nor the bias. A PMOS (XMps, gate `vref`, source and well at the
input) lifts a node held down by 1 MOhm once the input is about 0.4 V above vref, and that node
drives a 200 um NMOS (XMcn) that sinks Isub to ground. With the input at vref the sense PMOS has no
gate drive, and the node sits below 1.2 mV at the four corners of the first cut, so the clamp adds
no current or noise in use there.

`design/branches/powerup.py` ramps the mirror and the timing TIA as the `startup` testbench ramps the
channel, with the bias and the input stage as sources that turn on with their supplies:

| corner | both supplies over 1 us | vdd33 over 10 us, vdd12 1 us late |
|---|---|---|
| tt | 1.02 V | 0.98 V |
| ss_cold | 1.16 V | 1.11 V |
| ss_hot | 1.04 V | 0.98 V |
| ff_cold | 0.99 V | 0.96 V |

The margin at ss_cold is only 40 mV. The `startup` figure on the whole channel should be read from
that testbench.

### Leakage at ff_hot

At the fifth corner (ff, 85 C, low supplies) the sense PMOS, then 0.13 um long, leaked about 70 nA
with the input at vref (operating point of the `snr` testbench on the schematic). That held the
clamp's gate node near 70 mV, so XMcn drew 2 uA, and the clamp acted as a 15 kOhm shunt on the
input below a few megahertz, which took about 11% of the 100 fC peak there. XMps is now
0.5 um long and leaks 8 nA there. A 100 kOhm pull-down also removed the shunt, but `startup` at
ss_cold then stopped on a timestep failure (see the note on the timing shaping attempts).

With the long XMps, `signoff sim ... startup --corner ss_cold --schematic` gives a highest timing
input of 1.12 V, against 1.14 V with the short one.

## Low clamp during large pulses

### What failed

The timing input must stay at 0.60 V or above during a 100 pC pulse. The clamp is an NMOS follower
from vdd12 whose gate is the TIA output, so it waits for the output to slew across Cout. In the
whole channel (`design/branches/input_dip.py`) the input falls to 0.21 V at tt and 0.12 V at
ss_cold, about 5.5 ns after the pulse starts, and stays below 0.60 V for 41 ns (tt) and 180 ns
(ss_cold). The block testbench, whose source has only a 1 ns rise, reaches 0.05 V at ss_cold.

### Cause

Any clamp here must source 2.3 mA from vdd12 into a node at 0.60 V. At ss_cold that leaves 0.48 V
of drive. An NMOS follower then runs at about 0.3 uA/um with its body effect, and a PMOS needs its
gate pulled to ground. We tried two local clamps:
- A flipped voltage follower with a PMOS shunt, referred to vref through a PMOS level shift. Its
  sense node cannot fall below the input, so the PMOS gets at most vdd12 - 0.6 V. Its trip point also
  moved by 80 mV between tt and ff_cold, and at ff_cold it leaked 16 uA into the input at idle.
- A current-mirror clamp with a dead zone, worked out on paper. To give 2.3 mA within 60 mV it needs
  about 40 mS, which with the 2.5 pF input puts the loop near 2.5 GHz, far above the pole of its own
  mirror node.

Neither went into the cell. The follower on the output is kept.

### Status

Not met. The energy branch no longer depends on it: since the energy cascode has its own low-pass
gate line (see the note on energy linearity), `inl` holds at every corner with the input still
collapsing. The collapse still moves the servo line `vcnd` by 1.1 mV at 100 pC, and 300 ns after
the pulse the timing output is 53 mV (tt) and 85 mV (ss_cold) above its baseline. A next cut could
limit the timing copy's current in the mirror, so that the clamp has less to supply, or take the
clamp current from the vdd33 domain.
