# Accuracy of the rgc bias currents

## What failed

In the first cut of `bias` the 24 uA sink for the vbp line was a single HV NMOS mirrored from the `ibias_hv` diode. At tt IB came out at 703 uA instead of 600 uA, and IB/25 at 28 uA.

## Cause

The reference diode sits at about 0.75 V and the sink drain at vbp, near 2.5 V. At L = 1 um the HV NMOS has gm/gds of about 110, so the extra 1.8 V of drain voltage raised the sink current by 17%, and every unit on the vbp line followed it.

## Fix

The reference is now a stack of two diodes, and each sink on the HV side has a cascode whose gate is the top of the stack. The bottom devices then see the same drain voltage as the reference. At tt IB is 598 uA and IB/25 is 23.9 uA. The same change brought `vac` within 5 mV of 1.80 V once its resistor was retuned to 83 kOhm.

Power from the 3.3 V supply for IB/25, the bias lines and `vac` was 0.106 mA at tt in this version, above the 0.09 mA of the budget, mostly because the `vac` follower ran at 30 uA so it could sink the energy node's current in either direction. Halving the follower and its 15 uA pull-up, in the version that also lowered the input noise, brought the total back to about 0.09 mA.
