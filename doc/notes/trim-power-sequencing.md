# Trim pin with a supply at zero

## What failed

With the trim at 1.95 V and both supplies at zero, the operating point of the whole channel at tt
(schematic) drew 3.44 mA from the trim pin into the vdd33 rail, and 4.29 mA at the trim top of
2.20 V. With vdd33 at zero and vdd12 up the current was the same. A trim source that comes up
before vdd33 would back-power the 3.3 V rail through every channel.

## Cause

The pedestal's power-up bypass switch `XMsw`, an HV PMOS across the trim low-pass, had its NWell
on vdd33. Its source is the trim pin and its drain is `vtrim_f`, which follows the pin through the
low-pass, so with vdd33 below the trim both P+ junctions are forward-biased into the well.

We found no other path from the pin. The aux amplifier's non-inverting input is the gate of its
HV NMOS pair, so it draws only gate leakage. The two diodes of the large-signal bypass are HV NMOS
in the substrate and are reverse-biased for a positive trim. The low-pass resistor, the low-pass
capacitor and the replica capacitor carry no DC.

## Fix

`XMsw` now sits in its own NWell tied to the trim pin. Its source junction is then shorted, its
drain junction only conducts if `vtrim_f` rises a diode above the pin, and the well meets the
p-substrate in reverse. With vdd33 at zero the inverter leaves the switch's gate at ground, so the
switch is on and `vtrim_f` simply equals the pin. In use the gate sits at vdd33, at least 0.77 V
above the top trim, so the switch stays off.

Points for the layout:
- The switch's NWell is separate from every vdd33 well and gets its own ntap on the trim net, for
  the latch-up rule LU.a.
- The well's capacitance to the substrate now loads the pin, beside the board's 100 nF.
- The drain junction, a few femtofarads against the 30 pF, bridges the 1 MOhm of the low-pass.
  The ramp residual did not move (table below).
- The MOS model has no well-to-substrate diode, so the bench does not see that leakage. For a well
  of a few hundred um2 it stays in the picoampere range, far under the 1 uA row.

The same edit splits the pedestal's MIM capacitors into units under the kit's 5625 um2: the 30 pF
low-pass into four 70.5 um squares, and the 10 pF replica and the 10 pF power-on capacitor into two
57.7 um squares each. The extra perimeter adds under 0.1% to each value.

## Results

`trim_current` sweeps the trim from 1.70 V to 2.20 V with vdd33 at zero, with vdd12 at zero, and
with both at zero, and prints the largest current into the pin. It runs as a plain deck without
the temperature continuation. With a supply at zero the channel is far from the powered operating
point that the continuation seeds, and each supply state's operating point converged at all five
corners (with ngspice's gmin stepping at some). The board's 10 Ohm and 100 nF play no part at DC.

Every figure below is from `signoff sim signoff/kiesipm.toml BENCH --corner CORNER --schematic`
with the cascode mirror of the current tree, one corner a run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim_current (uA) | <= 1 | 1.1e-7 | 1.7e-7 | 1.1e-7 | 1.0e-7 | 1.8e-7 |
| startup (us) | <= 20 | 5.96 | 6.62 | 6.70 | 5.41 | 6.84 |
| powerup_drain (V) | <= 1.32 | 0.90 | 0.92 | 1.03 | 0.85 | 0.69 |
| powerup_timing_input (V) | <= 1.32 | 1.01 | 1.01 | 1.14 | 0.98 | 0.83 |
| release_step (mV) | <= 1 | 0.151 | 0.133 | 0.138 | 0.170 | 0.121 |
| release (us), printed | | 23.6 | 26.8 | 26.9 | 20.8 | 27.3 |
| ramp (false fires) | 0 | | 0 | | | 0 |
| pedestal_residual (mV) | <= 1 | | 0.598 | | | 0.359 |

With the previous pedestal, the same trim bench read 4290 uA at tt (the deck run by hand on a copy
of the tree), and `ramp` read 0 fires with a residual of 0.598 mV at ss_hot and 0.359 mV at
ff_hot, so the ramp rows are unchanged. On the new start-up bench at ss_cold the previous
pedestal gave a release step of 0.105 mV against 0.138 mV now, because the switch with its well on
the pin carries more channel charge when it turns off.

`ramp` was not run at tt, ss_cold or ff_cold, and no figure here is from the extracted core.

## Operating point with vdd12 at zero

### What failed

With every cell drawn and extracted, the sign-off (CI of a94f7d6) read 9.41 uA at ss_cold for the
state with vdd12 at zero and vdd33 up, and 8.75 uA in a rerun after the restorer was redrawn,
against about 1e-7 uA at the other corners and before the drawing. Only some trim points of the
sweep read high, alternating with points near 1e-13 A.

### Cause

Newton failed to reach that state from the previous one (vdd33 at zero), and so did gmin and
source stepping, so ngspice took the operating point from its transient fallback, which runs
10 us by default. That stops inside the pedestal's power-on pulse (2 MOhm and 10 pF, 20 us):
`por33` still stood at 1.91 V, the bypass switch was on, and the charging currents of the
low-pass were taken as the trim current. A fresh operating point at the same trim, or a sweep that
steps on from a good point, reads 8e-14 A. The extraction changed only the path that Newton took.

### Fix

The bench sets the fallback to 1 ms (`optran`), so the power-on pulse has decayed before the
operating point is taken. Ramping the live supply up in DC steps instead failed in the same way.
`signoff sim signoff/kiesipm.toml trim_current` on every extracted cell then read 9.7e-8 uA (tt),
1.7e-7 uA (ss_hot), 3.7e-4 uA (ss_cold, the one corner that still takes the fallback, whose slower
nodes are not fully settled after 1 ms), 1.0e-7 uA (ff_cold) and 1.7e-7 uA (ff_hot).

## Open outside the pedestal

`design/pedestal/trim_current.py` prints the supply currents beside the trim current. With vdd33
at zero and vdd12 up, vdd12 drives 1.69 mA at tt (3.02 mA at ff_cold) into the vdd33 rail. The
timing TIA's low clamp `XMclo` lifts the timing input to about 0.59 V, and the current runs back
through the Isub source stack of `rgc`, whose gates sit at zero with the bias unpowered. With
vdd12 at zero and vdd33 up, about 26 uA flows from the channel into the vdd12 rail. Neither path
touches the trim pin, and no row holds them yet.
