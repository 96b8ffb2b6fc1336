trigger: ten 100 fC pulses 1 us apart against a timing threshold at the 50 fC level
.param vtrim=1.95 vth_t=0.80 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGES
Xprobe cathode junction charge q=50f t0=1u
Xq0 cathode junction charge q=100f t0=3u
Xq1 cathode junction charge q=100f t0=4u
Xq2 cathode junction charge q=100f t0=5u
Xq3 cathode junction charge q=100f t0=6u
Xq4 cathode junction charge q=100f t0=7u
Xq5 cathode junction charge q=100f t0=8u
Xq6 cathode junction charge q=100f t0=9u
Xq7 cathode junction charge q=100f t0=10u
Xq8 cathode junction charge q=100f t0=11u
Xq9 cathode junction charge q=100f t0=12u

.control
* RESTORER CORRECTION
* The net current that the restorer puts into the timing input, which is the baseline offset that
* it takes out.
op
let restorer_ua = (@n.xdut.xrestorer.xms.nsg13_lv_pmos[ids] - @n.xdut.xrestorer.xmk.nsg13_lv_nmos[ids]) * 1e6
print restorer_ua

save v(xdut.tout) v(out_t)

* THRESHOLD
tran 0.5n 2.5u
* A baseline still drifting before the probe means the operating point had not settled.
let before = (time ge 0.8e-6) and (time lt 1e-6)
let earlier = (time ge 0.3e-6) and (time lt 0.5e-6)
let baseline = mean(v(xdut.tout) * before) / mean(before)
let drift = baseline - mean(v(xdut.tout) * earlier) / mean(earlier)
let threshold = vecmax(v(xdut.tout) * (time ge 1e-6))
let baseline_mv = baseline * 1e3
let threshold_mv = threshold * 1e3
let step_mv = threshold_mv - baseline_mv
let drift_mv = drift * 1e3
let baseline_offset_mv = abs(baseline - 0.70) * 1e3
print baseline_mv threshold_mv step_mv drift_mv baseline_offset_mv
alter vth_t_src dc = $&threshold

* PULSES
* The probe pulse at 1 us falls before the record starts at 2.5 us. A comparator edge stopped the
* 2 ns record with "timestep too small" on three mismatch seeds at cold corners; a tighter
* truncation factor steps finely into the edges only (design note on bench time steps).
option trtol=1
tran 2n 13u 2.5u
wrdata pulses.txt v(out_t)
.endc
.end
