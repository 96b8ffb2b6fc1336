# Input noise of the aux amplifier

## What failed

The aux amplifier must stay at or below 1.5 nV/rtHz at tt and 1.8 nV/rtHz at ss_hot from 1 MHz to
20 MHz. The first cut gave 2.4 nV/rtHz at 1 MHz and 2.1 nV/rtHz at 20 MHz at tt (2.8 and 2.5 at
ss_hot) in the block-level `.noise` run of `design/input/block.py noise`, where `in` is held at AC
by a large capacitor. In the channel it was the largest part of the timing noise, and `snr` read
16.4 dB at tt.

## Cause

We split the `.noise` result into the model's own noise terms. Two terms were far larger than the
pair's channel noise and had been missed when the pair was judged only from its gm:

- The kit's sg13_hv_nmos model adds a fixed gate resistance (rgo = 35 Ohm, 15 Ohm in
  sg13_hv_pmos) to every instance, whatever its width or finger count. The LV models add it only
  in their RF mode. For the single 1.4 mm pair device this resistor gave 0.77 nV/rtHz a side, more
  than the channel noise of the device (0.67 nV/rtHz). More fingers change nothing, and more
  instances in parallel divide it.
- The PMOS fold sources ran at gm = 8.3 mS against 18 mS in the pair, so they added 46% to the
  noise power rather than the 8% we had estimated. Their bulk and well resistance terms added
  nearly as much again as their channel noise.

The pair flicker noise was the next term at 1 MHz, and the NMOS sinks gave about 6%.

## Fix

- The pair is 12 separate devices a side (350 um, L = 0.45 um, 35 fingers each), 4.2 mm a side in
  all. The gate resistance noise power falls by 12, and the flicker noise power by 3 through the
  larger area. At 1.0 mA a side the pair runs at gm/ID 25 (gm = 25 mS at tt, 20.7 mS at ss_hot).
  The 24 devices must be drawn as separate PCells with their own gate straps, in a
  common-centroid array.
- The fold sources have 285 Ohm of rppd in their sources (0.39 V at 1.37 mA, gm*R = 2.5). Their
  noise current falls to about 4kT/R, and the device terms by (1 + gm*R)^2. The core PMOS devices
  and the vbnc source carry resistors scaled by the same current ratio, and the vbpc resistor grows
  by the same drop, so the source currents and the fold node voltage hold over corners.
- The tail grows from 35 to 40 times the core (2.0 mA at tt). The aux amplifier now draws 2.89 mA
  at tt, 0.12 mA more than before.
- Rz drops to 0.57 kOhm, so Gm*Rz stays near 14 with the larger Gm and the loop keeps its margin.

Degenerating the NMOS sinks as well (0.15 V of rppd) took another 0.1 nV/rtHz off, but the higher
impedance of the mirror diode moved its pole down and cost 7 degrees of aux phase at 50 MHz at
ss_hot and 3 degrees of loop margin at ss_cold. The sinks are left as they were.

## Results

Block-level noise from `design/input/block.py noise`, with the schematic in `cells/aux_amp.spice`.

| corner | at 1 MHz | at 20 MHz | limit | Gm of the pair |
|---|---|---|---|---|
| tt | 1.33 nV/rtHz | 1.17 nV/rtHz | 1.5 nV/rtHz | 25.0 mS |
| ss_hot | 1.59 nV/rtHz | 1.41 nV/rtHz | 1.8 nV/rtHz | 20.7 mS |

At ss_hot the open-loop DC gain is 54.5 dB and the flat gain above 5 MHz is 21.6 dB, against
52.2 dB and 21.7 dB before. The output load is unchanged.

The input stage rows, from `signoff sim` on the schematic:

| row | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| `zin` | 9.6 Ohm | 11.8 Ohm | 9.2 Ohm | 7.9 Ohm | at most 15 Ohm |
| `bandwidth` | 59.6 MHz | 50.9 MHz | 67.2 MHz | 69.1 MHz | at least 25 MHz |
| `rgc_loop` | 68.3 deg | 69.7 deg | 65.4 deg | 67.1 deg | at least 55 deg |
| `startup` | 5.95 us | 6.62 us | 6.71 us | 5.41 us | at most 20 us |
| timing input peak at power-up | 1.14 V | 1.16 V | 1.27 V | 1.11 V | 1.32 V |

The `power` bench gives 14.89 mW at tt against 16 mW. With the start-up fault applied, `startup`
reports its full run of 25 us at tt, so the fault is still caught.

In the channel, a copy of the `snr` bench (`design/input/snr_noise.py`) now gives 21.0 dB at tt and
21.3 dB at ss_hot. That figure also carries the bias source changes in `rgc` and `bias` and the
timing branch of the working tree, so it is not the aux amplifier alone. The aux pair is now
0.55 mV a side at tt, against 1.4 mV before, and each fold source with its resistor is below
0.2 mV, against 1.0 mV to 1.1 mV before.

Each side of the pair has 2.2 pF of gate capacitance at tt, from three times the gate area of the
first cut. On `in` that is under 1% of the sensor capacitance, and `vtrim` is driven through the
board's 100 nF.

## Open points

- The margin with a 100 pF sensor, printed beside the row, is 27.8 degrees at ss_cold and 31 to 36
  degrees at the other corners, close to the 28 degrees at ss_cold and 32 degrees at tt before.
  It does not gate a row, but it bounds the sensor range in the datasheet.
- The pair still gives about two thirds of the aux noise. A further step needs more pair current, and the power
  budget has little room left for it.
