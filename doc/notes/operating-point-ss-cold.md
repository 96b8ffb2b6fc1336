# Operating point at ss_cold

## What failed

At ss_cold the whole-channel operating point did not converge. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice fell back to its transient start, which holds
the supplies at their final values for 10 us. That left the restorer's 20 pF integrator and the
mirror servo far from balance: the timing baseline read 307 mV to 419 mV in `trigger`, all ten
pulses were missed, and `snr` read 1.3 dB to 11.2 dB.

## What was found

- The circuit has a proper operating point there. A DC sweep of the temperature from 27 C down to
  -20 C at the ss process and 1.08 V reaches it point by point, with the timing baseline at
  700.7 mV, the mirror input at 404 mV and the servo output at 677 mV.
- Only the solver's start fails. The direct operating point at the ss process converges down to
  0 C and fails from -10 C on. Replacing single parts (the mirror's diode-cascode servo by an ideal
  amplifier, the servo's bias resistors by ideal ones, vcnd or vcn by a source) sometimes made it
  converge and sometimes not, with no single part behind it. Nodesets on a subset of the nodes
  behaved the same way.
- Nodesets on every node, taken from the last point of that temperature sweep, make the direct
  operating point converge at once (1.4 s), and `trigger` at ss_cold then reads a 700.7 mV
  baseline and counts all ten pulses.
- Solver options (gmin, gminsteps, srcsteps, itl1, itl6, abstol, pivrel, vntol, reltol, rshunt,
  KLU) did not help, nor did a 1 ms transient start, which is also too slow for CI.

## Fix

`benches/continuation.py` runs each channel bench in two steps. A first ngspice run of the bench's
circuit sweeps the temperature from 27 C to the corner's (a plain operating point at 27 C), and
writes its last point with `wrnodev`. The bench then runs unchanged with those values as
`.nodeset` lines. Every analysis still solves its own operating point, so the nodesets only choose
where Newton starts, and at the corners that converged before the figures are the same. The
runner fails the run when either step falls back to the transient start or ngspice reports an
error. The benches are command benches in `signoff/kiesipm.toml` for that reason. `startup` stays
a plain deck, since it starts from zero supplies.
