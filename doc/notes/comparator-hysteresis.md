# Comparator hysteresis and delay

## Design

Both comparators take their hysteresis from a small current that the output steers into the
preamplifier side holding the present decision (XMh1, XMh2). The trip points then sit at
plus and minus I_hyst/gm of the input pair around the threshold, and the preamplifier load stays
linear. In `comparator_e` the load is a diode in parallel with a cross-coupled pair at half its
width, which gives a gain of about 4 without latching. `comparator_t` uses resistor loads.

## What failed

The first cut took the hysteresis from the cross-coupled load alone, sized slightly above the
diode so that the load latched. Two problems showed up at tt:

- With the cross-coupled pair 3% above the diode the hysteresis was only 0.07 mV, and at 25% it
  reached 0.74 mV while the delay at 10 mV overdrive grew from 3.8 ns to 7.3 ns.
- A latched load swings its idle side up to vdd12 minus one threshold, 0.41 V away from the
  active side. Every decision has to slew that swing back with the 8 uA that 10 mV of overdrive
  makes, so the delay was set by the latch and not by the gain.

Bleed currents of 10 uA on both sides did not help, because the cross-coupled device on the
idle side is driven hard and still pulls its node to the rail.

## Fix

The cross-coupled pair was cut to half the diode so the load never latches, and the hysteresis
moved to the steered current (about 0.8 uA in `comparator_t` and 0.5 uA in `comparator_e`). The steering
gates are taken from the first two buffer inverters, so the current moves only once the decision
has been made. At tt the timing comparator shows 1.5 mV of hysteresis and 3.0 ns of delay, and
the energy comparator 1.6 mV and 4.8 ns.
