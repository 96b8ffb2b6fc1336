# Regulation loop margin and the width of M1

## What failed

The first cut sized M1 for gm1 = 10 mS at ss_hot, as the design review asked: W = 4.8 mm at L = 0.4 um, with Rz = 0.67 kOhm in the aux amplifier's lead network. At tt the loop crossed at 38 MHz with a phase margin of 42 degrees, against the 55 degrees that the specification requires with 320 pF.

## Cause

The aux output pole sat near 40 MHz, not above 60 MHz as the hand estimate had it. We measured the admittance of the gate node at 50 MHz with the loop open and found 7.4 pF, of which about 5 pF comes from M1. The gate-to-bulk capacitance is as large as Cgs because the NWell is tied to `in`, and the overlap to the drain adds a little Miller gain through the mirror input. The estimate of 3.5 pF used the intrinsic Cgg alone.

Shrinking the cascodes at the aux output did not help. Lowering Rz to 0.45 kOhm brought tt to 62 degrees but left Zin at 16.7 Ohm at ss_hot, over the 15 Ohm limit.

## Fix

Both rows depend on gm1 over the gate load, and in weak inversion gm1 falls much more slowly than the gate capacitance when M1 narrows. `design/input/m1_rz_sweep.py` trades the width of M1 against Rz at block level, at the worst corner of each row (Zin at ss_hot, margin at ss_cold with `in` at 2.20 V):

| M1 width | Rz | Zin at ss_hot | margin at ss_cold |
|---|---|---|---|
| 4.8 mm | 0.55 kOhm | 13.5 Ohm | 48.6 deg |
| 3.0 mm | 0.55 kOhm | 13.3 Ohm | 56.6 deg |
| 2.4 mm | 0.60 kOhm | 12.7 Ohm | 57.7 deg |
| 1.8 mm | 0.66 kOhm | 12.2 Ohm | 59.6 deg |
| 1.2 mm | 0.78 kOhm | 11.5 Ohm | 61.6 deg |

The cell now uses 1.2 mm with Rz of 0.78 kOhm (rppd, 2 um by 6 um). gm1 is 8.0 mS at tt and 7.1 mS at ss_hot, below the 10 mS of the design review, and the flat aux gain is about 23 dB rather than 20 dB. The constant-gm core was also trimmed to 2.16 kOhm so the pair's Gm reaches 15.4 mS at ss_hot, which puts the aux supply current at 2.77 mA at tt. In the 1 to 20 MHz band the impedance of Cd is well above Zin, so most of M1's own channel noise circulates through the sensor. The `snr` row has not been rerun with the narrow device.

## Results on the channel

The `rgc_loop` figures come from the bench with a zero-volt source between the aux output and the gate of M1 (`Vprobe_gate`), which `channel` does not have yet.

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `zin` (Ohm) | 10.1 | 12.1 | 9.8 | 8.6 |
| `rgc_loop`, 320 pF (deg) | 65.7 | 67.2 | 63.8 | 65.0 |
| `rgc_loop`, 100 pF (deg) | 34.3 | 36.4 | 30.0 | 32.6 |
| `bandwidth` (MHz) | 59.2 | 54.4 | 65.6 | 67.4 |

With 100 pF the crossover moves to about 100 MHz and the margin falls to 30 degrees, so the datasheet must state a minimum sensor capacitance.

At 100 pC M1 carries 2.9 mA at 2.4 uA/um, which needs more gate drive than the wide device did. A 100 pC transient on the channel at ss_cold takes the gate down to 0.75 V with `vtrim` at 1.70 V, and `in` moves by at most 18 mV, so the aux output still has room.
