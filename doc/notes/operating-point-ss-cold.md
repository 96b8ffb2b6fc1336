# Operating point at ss_cold

## What failed

At ss_cold the whole-channel operating point no longer converges. Dynamic gmin stepping, true gmin
stepping and source stepping all fail, and ngspice falls back to its transient start, which by
default holds the supplies at their final values for 10 us. That leaves the restorer's 20 pF
integrator and the mirror servo far from balance: the timing baseline read 307 mV in `trigger`, all
ten pulses were missed, and `snr` read 1.3 dB.

## What was found

- The first cut converged at ss_cold through dynamic gmin stepping, but only just. With the first
  cut's own cells, the mirror's resistors written with the bends they are drawn with (the same
  resistance in the kit's model) already made it fail, and so did the energy TIA's RE raised by 6%
  with the mirror's resistors straight. The failure is not tied to one block.
- At tt, ss_hot and ff_cold the operating point converges at once, at every trim, with or without
  the new blocks, and with the extracted core.
- Starting from the converged solution at 5 C and stepping the temperature to -20 C fails on the
  first iteration with every node at NaN, so a device model evaluates to NaN on the way there.
  Nodesets (from the tt solution, on two to three hundred nodes), a 10 MOhm Norton resistance on
  the bench currents, and the solver options gmin, abstol, pivrel, itl1, vntol, reltol and the
  sparse solver did not help.

## What stands in

The benches let the transient start ramp the supplies over 50 us and run for 1 ms (`optran` in the
sign-off configuration's `[spice] init`), so the power-on signals fire and the integrators settle
before the analysis. This applies only where the operating point fails, which is ss_cold. A run of
`trigger` at ss_cold (schematic blocks, extracted core) then gave the figures in the README table.
The cause of the NaN is not found; the ss_cold figures rest on that transient start.
