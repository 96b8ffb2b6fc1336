# Model current through the trim pin

## What failed

With the model's `vtrim` driven through 1 kOhm and no capacitor at the pin, its energy peak was
141.1 mV at 100 pC against the transistors' 591.2 mV at tt, and 1.41 mV against 6.03 mV at 1 pC
(`signoff sim` of the model bench at tt, extracted cells): 76% to 77% low at every charge. The
model bench had driven the trim from an ideal source, and the board's 10 ohm and 100 nF at the
trim pin would have hidden the path as well.

## Cause

The input impedance, `r_in` in parallel with `l_loop`, was a branch from the internal node to the
`vtrim` pin, so the whole sensor current returned through that pin. The trim source's resistance
then added to `r_in` in the model alone, and most of the charge stayed on the 320 pF sensor. The
chip returns that current inside its input stage, and its trim pin only sets the input DC node
through the pedestal's low-pass, drawing no more than leakage.

## Fix

`r_in` and `l_loop` now end on an internal node held at V(vtrim) by a voltage contribution
against `vss`, so the signal current returns to `vss` and the pin draws none. Ports, parameters
and fits are unchanged. The model bench runs a second model channel with its own sensor, its trim
pin through 1 kOhm with no capacitor and its references and thresholds through 1 kOhm, and the
`model_board` row holds it to 3% against the transistors at every corner.

## Runs

- Model bench at tt before the fix: `model` 2.184%, `model_board` 76.752%.
- Model bench at tt after the fix: `model` and `model_board` both 2.185%, peak for peak the same.
- The transistor side of the model bench at tt, run once by hand with the trim through 1 kOhm and
  no capacitor in place of the board's 10 ohm and 100 nF: every peak equal to the board's to the
  six digits printed (591.216 mV at 100 pC), so the row compares the model with the board's
  transistor peaks.
- CI of 9354264 (extracted cells): `model_board` reads the same as `model` at every corner, 1.749%
  (ss_cold) to 2.388% (ff_hot).
