# Start-up bench

## Design

The aux amplifier's constant-gm core has a stable state at zero current. A weak long PMOS (20 um) pulls a sense node up, and while `vbn` is below one threshold an NMOS on that node pulls current out of the core's PMOS diode. Once the core runs, `vbn` turns on the sense pull-down and the injector is cut off.

`startup` ramps both supplies from zero, and judges `in` against the bench's `vtrim` and the aux supply current through `Vprobe_aux` against a fixed 1.35 mA, half the design bias. A run that never settles reports its full length of 25 us, so the start-up fault reads above the 20 us limit.

| case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vdd33 over 1 us, settle (us) | 1.52 | 1.53 | 1.60 | 1.49 |
| vdd33 over 10 us, vdd12 1 us late, settle (us) | 6.03 | 6.70 | 6.73 | 5.48 |
| timing input peak (V) | 1.13 | 1.12 | 1.34 | 1.07 |
| start-up device left open, settle (us) | 25 | 25 | 25 | 25 |

With the injector's drain left open the core stays at zero at every corner, including ss_hot, so leakage does not start it within the run. At ss_cold the aux supply current is still 2 nA at 25 us and `in` sits at 0.81 V.

The timing input peaks at 1.34 V at ss_cold in the slow case, just above the 1.32 V that the plan expects. It happens while vdd12 is still rising and Isub already runs, so the clamp in `tia_timing` has little supply to work with.

## What failed

- The first version chose the ramp with a string comparison inside the `.control` loop. In ngspice 45 `eq` does not compare words, so both passes ran the slow ramp. The loop now runs over the rise time in microseconds and compares numbers.
- With the slow ramp the run stopped at 10.24 us with "timestep too small". The node that jumps is the output of the timing comparator's gain stage, which snaps through its hysteresis while vdd12 is still rising. A 5 ns step gets through, but the bench sets `vth_t` to 1.0 V instead, well away from the timing TIA output during the ramp, because the comparator plays no part in this row.
- After the core resistor was trimmed, the fast case stopped at 1.35 us at tt, where the aux fold node jumps by 0.8 V as the pair leaves full steering. The bench now uses a 10 ns maximum step, which runs in about 25 s. A 15 ns step still failed.
- A run that ngspice aborts part way would have been judged on a short record. The bench now treats a record that ends before 25 us as unsettled.
