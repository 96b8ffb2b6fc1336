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

## Status

Not mended. A transient start that ramps the supplies over 50 us and runs 1 ms (`optran 1 1 1 100n
1m 50u`) did not help either: `trigger` at ss_cold still read a 419 mV baseline and missed all ten
pulses, because the restorer's bias copy had not come up in it, and each operating point took
2.5 minutes, which made CI too long. It is not used. The benches at ss_cold run on ngspice's
default transient start, and the rows that fail there are listed in the pending list with this
cause. Note that `zin` at ss_cold then reads 0 ohm, which meets its row only because the analysis
ran on an unsettled operating point; that figure is not a result.
