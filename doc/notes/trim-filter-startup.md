# Trim low-pass at start-up

## What failed

With the 30 us low-pass on `vtrim` in the pedestal block, `startup` at tt never settled: the input
node stayed 100 mV to 190 mV above `vtrim` for the whole 25 us run. While the aux amplifier starts,
its input pair's gate capacitance kicks `vtrim_f` up by about 0.4 V, and the low-pass holds that
error for a hundred microseconds. The large-signal bypass (two HV diodes across the resistor) does
not conduct below about 1 V.

## Fix

A power-up bypass shorts the low-pass for about 12 us after vdd33 rises. `por33` follows vdd33
through 10 pF and decays through 1 MOhm; an HV inverter turns it into the gate of an HV PMOS switch
across the resistor. In steady state `por33` sits at ground, the inverter holds the switch's gate
at vdd33, and nothing draws current. `startup` settled again in 5.95 us at tt and 6.70 us at
ss_cold (schematic), as before the low-pass was added.

## Release before the replica node settles

At the crossing of the ss process, -20 C, 1.08 V and 2.97 V with bcs passives (`make crossed`),
`startup` did not settle within its 25 us: the input node stood 11 mV below `vtrim` at the end.
With bcs passives and the inverter's higher threshold in the cold, the bypass let go at 8 us.
The pedestal's replica node `x`, kicked up by the trim's rise through the 10 pF replica, was
still falling at 20 mV/us on its 0.25 uA sink, from 0.36 V at 2 us to 0.155 V at 16 us. Once the
switch was open, that fall reached `vtrim_f` through the replica capacitor (10 pF against 30 pF)
and pulled it 14 mV down, and the 30 us low-pass then held the error.

The 1 MOhm of the power-on delay became 2 MOhm, so the bypass now lasts about 25 us at tt and at
least 16 us at that crossing. `startup` then settled in 6.60 us at the crossing, and in 5.95 us,
6.70 us and 5.41 us at tt, ss_cold and ff_cold, unchanged (schematic, `signoff sim`, one corner
each).
