ramp: no charge, the trim swept 100 mV into each end of its range and back at 1 mV/us
.param vtrim=1.80 vth_t=0.80 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xprobe cathode junction charge q=50f t0=1u

.control
* KLU returns wrong noise, so the sparse solver is used throughout. The 1 TOhm shunts let the
* operating point at the top trim end converge, where ngspice otherwise falls back to a transient
* start that leaves the mirror servo unsettled and the comparator high at the first sample.
option sparse rshunt=1e12
alter @vcathode[acmag] = 1
set fires = 0
set edges = 0
set margin = 1e3
set noise = 0
set threshold = 0
set baseline = 0
set residual = 0

* ENDS
* Each end starts 100 mV inside the range (1.70 V to 2.20 V), reaches the end after 100 us and returns.
* Every figure of an end starts at a failing value, so an analysis that stops leaves a count behind.
foreach inner 1.80 2.10
  set end_noise = 1e3
  set end_threshold = 0
  set end_baseline = 0
  set end_fires = 100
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
  save v(xdut.tout) v(out_t) v(vdd12)

  * THRESHOLD
  tran 0.5n 2.5u
  let before = (time ge 0.8e-6) and (time lt 1e-6)
  let end_baseline_mv = mean(v(xdut.tout) * before) / mean(before) * 1e3
  let level = vecmax(v(xdut.tout) * (time ge 1e-6))
  let end_threshold_mv = level * 1e3
  set end_baseline = "$&end_baseline_mv"
  set end_threshold = "$&end_threshold_mv"
  alter vth_t_src dc = $&level
  alter @vtrim_src[pwl] = [ 0 $inner 30e-6 $inner 130e-6 $outer 230e-6 $inner ]

  * RAMP
  * The record starts at 25 us, after the probe pulse at 1 us. The trim holds until 30 us, so a
  * start that ngspice had to take from its transient fallback has settled the mirror servo first.
  tran 20n 230u 25u 20n
  let n = length(time)
  let half = v(vdd12)[0] / 2
  let high = v(out_t) gt half
  let rises = (high[1,n-1] - high[0,n-2]) gt 0.5
  let count = floor(mean(rises) * length(rises) + 0.5) + high[0] + 100 * (time[n-1] lt 229e-6)
  set end_fires = "$&count"
  let edges = $edges + count
  set edges = "$&edges"
  let end_margin_mv = $end_threshold - vecmax(v(xdut.tout)) * 1e3
  let end_residual_mv = vecmax(v(xdut.tout)) * 1e3 - $end_baseline
  if end_residual_mv > $residual
    set residual = "$&end_residual_mv"
  end
  if end_margin_mv < 5 * $end_noise
    let count = $end_fires + 1
    set end_fires = "$&count"
  end
  echo "trim end from $inner V to $outer V: fires $end_fires, noise $end_noise mV, threshold $end_threshold mV, baseline $end_baseline mV"
  print end_margin_mv end_residual_mv

  let total = $fires + $end_fires
  set fires = "$&total"
  if end_margin_mv < $margin
    set margin = "$&end_margin_mv"
    set noise = "$end_noise"
    set threshold = "$end_threshold"
    set baseline = "$end_baseline"
  end
end

* FIGURES
* Threshold, baseline and noise are those of the end with the smaller margin.
let false_fires = $fires
let edge_fires = $edges
let noise_fires = false_fires - edge_fires
let ramp_margin_mv = $margin
let noise_mv = $noise
let threshold_mv = $threshold
let baseline_mv = $baseline
let residual_mv = $residual
print false_fires edge_fires noise_fires ramp_margin_mv noise_mv threshold_mv baseline_mv residual_mv
.endc
.end
