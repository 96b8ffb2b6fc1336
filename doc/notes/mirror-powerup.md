# Mirror input at power-up

## What failed

In `startup` at ss_cold with both supplies ramped over 1 us, the mirror input `drain` (the gate
of the 51 LV mirror units and the drain of the LV diode cascode) reached 2.59 V, and 2.08 V at
ff_cold. IB reaches `drain` through M1 before the diode cascode's gate `vcnd` has risen, and the
only path that charged `vcnd` was the servo start-up device fed from the 10 uA `ibhv`, so `vcnd`
rose at about 0.5 V/us on its 20 pF.

## Fix

`XMst` is now a diode-connected LV NMOS from `drain` (its drain and gate) to `vcnd` (its source),
40 um at 0.3 um. While `vcnd` is low, IB itself charges `vcnd` through it, so the diode cascode
turns on within a fraction of a microsecond. In use `drain` sits 0.3 V to 0.5 V below `vcnd`, so
the device is off. An HV device of 100 um in the same place still let `drain` reach 1.39 V at
ss_cold, because of its higher threshold with body effect.

`startup` now prints `drain_max_v` beside `timing_input_max_v`, and the project rows
`powerup_drain` and `powerup_timing_input` hold both to 1.32 V.

| corner | drain before (V) | drain after (V) | timing input after (V) |
|---|---|---|---|
| tt | | 0.83 | 0.99 |
| ss_cold | 2.59 | 0.96 | 1.12 to 1.16 |
| ss_hot | | 0.85 | 1.02 |
| ff_cold | 2.08 | 0.78 | 0.99 |

The figures after the fix are from `signoff sim signoff/kiesipm.toml startup` at each corner on
the schematic (ss_cold also with the extracted core, 0.96 V and 1.12 V).

## Superseded

XMst is gone since the mirror became a plain cascode (design note on the mirror copy ratio at hot,
fast corners). The diode-connected cascode and bottoms now hold the mirror input within two Vgs at
every current, so no gate line has to rise first. The `powerup_drain` row still holds it.
