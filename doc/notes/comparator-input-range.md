# Timing comparator input range

## What failed

`trigger` missed all ten 100 fC pulses at ss_hot. The timing TIA baseline sat at 920 mV there,
against 744 mV at tt and 465 mV at ss_cold, and the first `comparator_t` could not work with its
inputs at 0.92 V and a 1.08 V supply.

## Cause

That version loaded its NMOS pair with PMOS diodes, which put the drains one Vsg (0.6 V) below
vdd12, about 0.48 V at ss_hot. With 0.92 V on the gates the pair sources sat near 0.59 V, above
the drains. Even at the nominal 0.70 V the pair had only 0.09 V of Vds at ss_hot.

## Fix

The preamplifier loads are now rppd resistors of 3.6 kOhm that drop 0.25 V, and the gain stage
is an NMOS pair with a PMOS mirror. The PMOS mirror diode runs at 1.25 uA/um so that its low
Vsg keeps the gain-stage pair out of triode with 0.9 V on its gates. The block check now works
over the whole range of baselines seen in the channel:

| corner | input level | hysteresis | offset | delay, rise / fall |
|---|---|---|---|---|
| ss_cold | 0.465 V | 1.45 mV | -1.26 mV | 2.78 / 2.62 ns |
| tt | 0.70 V | 1.46 mV | 0.05 mV | 2.97 / 2.06 ns |
| ss_hot | 0.92 V | 1.59 mV | -1.15 mV | 3.26 / 2.93 ns |

The resistors match far better than the diode loads did, so the offset sigma also fell from
1.47 mV to 1.08 mV (30 mismatch seeds at tt).

The 455 mV spread of the baseline over corners comes from the timing branch ahead of the
comparator, and the TIA's 50 fC step shrinks to 5.6 mV at ss_hot, where its output nears the
rail.
