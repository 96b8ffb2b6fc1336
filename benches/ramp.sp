ramp: no charge, the trim swept 100 mV into each end of its range and back at 1 mV/us
.param vtrim=1.80 vth_t=0.80 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xprobe cathode junction charge q=50f t0=1u

.control
* KLU returns wrong noise, so the sparse solver is used throughout.
option sparse
alter @vcathode[acmag] = 1
set index = 0

* ENDS
* Each end starts 100 mV inside the range (1.70 V to 2.20 V), reaches the end after 100 us and returns.
foreach inner 1.80 2.10
  if $inner < 1.95
    let outer = $inner - 0.1
  else
    let outer = $inner + 0.1
  end
  set outer = "$&outer"
  alter vtrim_src dc = $inner
  alter @vtrim_src[pwl] = [ 0 $inner 1 $inner ]

  * NOISE
  * A save list leaves the noise analysis with no data, so it is cleared here and set again after.
  delete all
  noise v(xdut.tout) vcathode dec 20 10k 1g 1
  let end_noise_mv = onoise_total * 1e3
  set end_noise = "$&end_noise_mv"
  save v(xdut.tout) v(out_t)

  * THRESHOLD
  tran 0.5n 2.5u
  let before = (time ge 0.8e-6) and (time lt 1e-6)
  let end_baseline_mv = mean(v(xdut.tout) * before) / mean(before) * 1e3
  let level = vecmax(v(xdut.tout) * (time ge 1e-6))
  let end_threshold_mv = level * 1e3
  echo "ramp end $index from $inner V to $outer V: noise $end_noise mV, threshold $&end_threshold_mv mV, baseline $&end_baseline_mv mV"
  alter vth_t_src dc = $&level
  alter @vtrim_src[pwl] = [ 0 $inner 30e-6 $inner 130e-6 $outer 230e-6 $inner ]

  * RAMP
  * The record starts at 25 us, after the probe pulse at 1 us. The trim holds until 30 us, so a
  * start that ngspice had to take from its transient fallback has settled the mirror servo first.
  tran 200n 230u 25u 200n
  wrdata ramp_{$index}.txt v(out_t) v(xdut.tout)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
