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
