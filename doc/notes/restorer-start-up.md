# Restorer start-up

The restorer's source is a PMOS on `vc`, so the integrator capacitor decides where the source
starts when vdd12 rises. Every figure below is from the start case of `design/restorer/block.py`
(schematic, the restorer alone, vdd12 and `ib` ramped over 1 us, the timing TIA replaced by a
stand-in clipped to the rails), and gives the last time the timing output is more than 1 mV from
its final level.

## What failed

- With the sink's gate filtered by 1 MOhm and 4 pF, the start took 19.2 us at tt with a 26 mV
  overshoot and 38.3 us at ss_cold. The sink rose with a 4 us time constant after the loop had
  begun to settle, so the loop settled twice. With 200 kOhm and 8 pF it took 11.3 us and 13.5 us.
- Those starts had the integrator capacitor split between vdd12 and vss, so that `vc` started near
  its balance. That put half of any vdd12 ripple on the source's gate, and the current into `tin`
  moved by 0.08 uA per mV of vdd12 at 1 MHz (tt), against 0.018 uA/mV for the first restorer.
- With the whole capacitor on vdd12, `vc` starts at the supply with the source off, and the loop
  must slew it by about 0.55 V. With the integrator pair at 1 um / 32 um (chosen to let `vc` fall
  lower for the source end), `vc` slewed at only 22 mV/us, because the small pair could not carry
  the fast-settle tail. The start took 45.8 us at tt, and at ss_cold the timing output stayed at
  its top rail through the 80 us run.

## Fix

The integrator pair is back at 4 um / 16 um, and the source end was recovered by widening the
source from 80 um to 120 um instead. `vc` now slews at 50 mV/us to 54 mV/us while `por` is high (tt and ss_cold), and
the start takes 15.7 us to 21.8 us at the five locked corners (table in the design note on the
timing restorer). The capacitor stays on vdd12, so supply ripple from 1 MHz to 10 MHz moves the
current into `tin` by under 0.005 uA/mV.

The power-on divider now starts `por` at three quarters of vdd12 (0.81 V at 1.08 V) rather than
half, to keep the fast-settle switch on at ss_cold while `vc` slews. The half divider was not
compared with the final restorer. At ff_cold the start rings by up to 21 mV while the fast tail is
on, and it is within 1 mV once `por` has decayed (21.8 us).
