# Input noise of the aux amplifier

## What failed

The plan budgets 1.5 nV/rtHz at tt for the aux amplifier's input noise from 1 MHz to 20 MHz. The block-level `.noise` run (`design/input/block.py noise`, with `in` held at AC by a large capacitor) gives 2.4 nV/rtHz at 1 MHz and 2.1 nV/rtHz at 20 MHz at tt, and 2.8 and 2.5 nV/rtHz at ss_hot.

## Cause

The pair carries 0.88 mA per side with gm = 17.5 mS at tt, which alone would give about 1.2 nV/rtHz with the long-channel thermal factor. The HV devices are noisier than that, and the PMOS current sources of the fold (gm/ID 7 at 1.28 mA) add about 8%. Lengthening those sources to 3 um cut the 20 MHz figure only from 2.13 to 1.96 nV/rtHz, and halving the gm of the NMOS sinks changed it by less than 1%. The pair itself dominates.

## Status

Not fixed. Reaching 1.5 nV/rtHz needs roughly twice the pair transconductance, which does not fit in the 2.7 mA budget. The `snr` row carries the effect. The next step is to run the pair closer to weak inversion with a wider device and to check whether the added gate capacitance on `in` and `vtrim` is acceptable.

| corner | at 1 MHz | at 20 MHz | Gm of the pair |
|---|---|---|---|
| tt | 2.4 nV/rtHz | 2.1 nV/rtHz | 17.5 mS |
| ss_hot | 2.8 nV/rtHz | 2.5 nV/rtHz | 14.8 mS |

The Gm at ss_hot is also just under the 15 mS of the plan. The loop still holds 67 degrees there because the constant-gm core keeps Gm times Rz nearly constant.
