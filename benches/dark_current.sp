dark_current: 100 fC pulses with 0 to 5 uA of DC sensor current, threshold set at zero dark current
.param vtrim=1.95 vth_t=0.80 vth_e=0.35 dark_ua=0
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* DARK CURRENT AND CHARGES
Idark cathode junction {dark_ua*1e-6}
Xprobe cathode junction charge q=50f t0=1u
Xq0 cathode junction charge q=100f t0=3u
Xq1 cathode junction charge q=100f t0=4u
Xq2 cathode junction charge q=100f t0=5u

.control
save v(xdut.tout) v(out_t)

* THRESHOLD AT ZERO DARK CURRENT
tran 0.5n 2.5u
meas tran base avg v(xdut.tout) from=0.8u to=1u
meas tran level max v(xdut.tout) from=1u to=2.5u
let threshold_mv = level * 1e3
let zero_baseline_mv = base * 1e3
print threshold_mv zero_baseline_mv
alterparam vth_t = $&level

* PULSES AT EACH DARK CURRENT
* Each level starts from its own operating point, as a sensor that has warmed up slowly.
set worst = 0
set index = 0
foreach dark 0 1 2.5 5
  alterparam dark_ua = $dark
  reset
  * As in trigger: a tighter truncation factor steps finely into the comparator's edges, where a
  * 2 ns record can stop with "timestep too small" (design note on bench time steps).
  option trtol=1
  tran 2n 6u 2.5u
  meas tran base_dark avg v(xdut.tout) from=2.5u to=2.9u
  let offset = abs(base_dark - 0.70) * 1e3
  echo dark $dark uA: baseline $&base_dark V
  if offset > $worst
    set worst = "$&offset"
  end
  wrdata dark_$index v(out_t)
  let next = $index + 1
  set index = "$&next"
end
let baseline_offset_mv = $worst
print baseline_offset_mv
.endc
.end
