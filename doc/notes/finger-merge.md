# Extracted netlists of the drawn core

## What failed

Simulated as Magic extracts them, the three drawn cells hold about 2,300 transistors, one per
finger, against about 200 in their schematics. The operating point of `zin` at tt took over half
an hour in true gmin stepping, and every finger carried its own gate resistance, which the aux
amplifier's input pair is split to control.

## Fix

`layout/fingers.py` takes Magic's netlist from `signoff extract` (which first matches it to the
schematic) and gathers the fingers that share model, terminals, length and finger width into as
many instances as the schematic has of them, with their drain and source areas and perimeters
summed. Each merged instance keeps its schematic name and drain, because the timing benches probe
the restorer's output devices by name (`@n.xdut.xrestorer.xms.nsg13_lv_pmos[ids]`), and a device
written with drain and source exchanged reports its current with the opposite sign. Shorted
dummies and the wiring of nets that only they touch are dropped, and bent rppd resistors are written
as the straight resistor of the same effective length in the kit's model.
Every other wiring capacitor is kept. `zin` at tt then ran in 23 s. `signoff/kiesipm.toml`
simulates these netlists for the drawn cells, and `signoff/kiesipm_core.toml` names them as its
extraction, which the sign-off matches against the schematic and against Magic's capacitance.
