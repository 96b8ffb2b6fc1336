# Start-up bench

## Design

The aux amplifier's constant-gm core has a stable state at zero current. A weak long PMOS (20 um) pulls a sense node up, and while `vbn` is below one threshold an NMOS on that node pulls current out of the core's PMOS diode. Once the core runs, `vbn` turns on the sense pull-down and the injector is cut off.

`startup` ramps both supplies from zero, and judges `in` against the bench's `vtrim` and the aux supply current through `Vprobe_aux` against a fixed 1.35 mA, half the design bias. A run that never settles reports its full length, now 40 us, so the start-up fault reads above the 20 us limit.

| case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vdd33 over 1 us, settle (us) | 1.52 | 1.53 | 1.60 | 1.49 |
| vdd33 over 10 us, vdd12 1 us late, settle (us) | 6.03 | 6.70 | 6.73 | 5.48 |
| timing input peak (V) | 1.13 | 1.12 | 1.34 | 1.07 |
| start-up device left open, settle (us) | 25 | 25 | 25 | 25 |

With the injector's drain left open the core stays at zero at every corner, including ss_hot, so leakage does not start it within the run. At ss_cold the aux supply current is still 2 nA at 25 us and `in` sits at 0.81 V.

The timing input peaks at 1.34 V at ss_cold in the slow case, just above the 1.32 V that the plan expects. It happens while vdd12 is still rising and Isub already runs, so the clamp in `tia_timing` has little supply to work with.

## Release of the trim bypass

With vdd33 ramped over 10 us, the pedestal's power-up bypass lets go near 27 us at ss_hot, ss_cold
and ff_hot, after the 25 us that the bench used to record, so no row saw the release. The bench now
runs to 40 us with the same judgement, and prints the release time (`release_us`, the last time the
switch gate is below half of vdd33) and the step of `in` across it (`release_step_mv`), the largest
departure in the 3 us after the release from the mean over the microsecond that ends 1 us before
it. A good start has settled at least 15 us before the release, so its settling does not count. A
release that the record does not cover reads as a 1 V step. The project row `release_step` holds
the step to 1 mV.

The longer record costs little, because the quiet tail runs at the 10 ns maximum step while the
start-up itself takes most of the steps. At ss_cold the deck took 63 s of CPU against 56 s for the
25 us version (the decks of both runs rerun with plain ngspice, side by side on this machine).

| corner | settle (us) | release, 10 us ramp (us) | release step (mV) |
|---|---|---|---|
| tt | 5.96 | 23.6 | 0.151 |
| ss_hot | 6.62 | 26.8 | 0.133 |
| ss_cold | 6.70 | 26.9 | 0.138 |
| ff_cold | 5.41 | 20.8 | 0.170 |
| ff_hot | 6.84 | 27.3 | 0.121 |

These are from `signoff sim signoff/kiesipm.toml startup --corner CORNER --schematic` with the
pedestal whose bypass switch has its well on the trim pin (see the design note on the trim pin
with a supply at zero). With the start-up fault applied to the schematic, the bench read 40 us at
tt. The step of that run was 0.019 mV, which the sign-off tool takes for a figure missing its
prefix, so the bench lists `release_step_mv` as printed.

## What failed

- The first version chose the ramp with a string comparison inside the `.control` loop. In ngspice 45 `eq` does not compare words, so both passes ran the slow ramp. The loop now runs over the rise time in microseconds and compares numbers.
- With the slow ramp the run stopped at 10.24 us with "timestep too small". The node that jumps is the output of the timing comparator's gain stage, which snaps through its hysteresis while vdd12 is still rising. A 5 ns step gets through, but the bench set `vth_t` to 1.0 V instead, because the comparator plays no part in this row.
- After the core resistor was trimmed, the fast case stopped at 1.35 us at tt, where the aux fold node jumps by 0.8 V as the pair leaves full steering. The bench now uses a 10 ns maximum step, which runs in about 25 s. A 15 ns step still failed.
- A run that ngspice aborts part way would have been judged on a short record. The bench now treats a record that ends short of its full length as unsettled.
- At ff_cold the 1 us case stopped at 2.78 us with "timestep too small" once the pedestal's switch had its well moved to the trim pin. The energy output falls through the 0.35 V threshold there as the AC node settles, and the energy comparator's hysteresis snap stalled the step. The previous pedestal passed the same point only because its time steps fell differently. `vth_e` is now 0 V, below anything the energy output reaches.
- At ss_cold the 1 us case stopped at 4.30 us with "timestep too small" once `comparator_t`'s resistor drops were drawn 0.32 um apart (design note on two kit rules that the sign-off's DRC does not flag). The timing TIA output rises to 1.04 V during start-up at ss_cold (hand runs of the bench's deck at ss_cold with `tout` recorded, on the extracted cells before and after that change), past the 1.0 V of `vth_t`, and the timing comparator's hysteresis snap stalled the step; the earlier layout passed the same crossing only because its time steps fell differently. `vth_t` is now 0 V, like `vth_e`. With it, `signoff sim signoff/kiesipm.toml startup --corner ss_cold` gave settle times of 1.587 us and 6.707 us, a timing input peak of 1.166 V and a release step of 0.136 mV; a hand run of the same deck with the earlier layout and `vth_t` at 1.0 V gave 1.588 us, 6.707 us, 1.166 V and 0.136 mV.
