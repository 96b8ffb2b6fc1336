startup: power-up from zero supplies, settling of the input node, the timing input peak and the release of the trim bypass
.param vtrim=1.95 vth_t=0 vth_e=0
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save in xdut.tin xdut.drain v.xdut.vprobe_aux#branch xdut.xpedestal.por33_n
let supply33 = @vsup33[dc]
let supply12 = @vsup12[dc]
let target = @vtrim_src[dc]
* 40 us: the pedestal's power-up bypass lets go 16 us to 27 us after the start (latest at ff_hot
* with the 10 us rise, sign-off at five corners), and its step is read over the 3 us after it.
let stop = 40e-6
let count = 0
set settle_worst = 0
set tin_worst = 0
set drain_worst = 0
set release_latest = 0
set step_worst = 0

* The judgement uses vtrim and a fixed half of the aux bias, never the end of the run.
let aux_half = 1.35e-3

* Both thresholds sit at 0 V, below anything either TIA output reaches once vdd12 is up, because a
* comparator's hysteresis snap can stop the run with "timestep too small" (the timing output
* passes 1.0 V during start-up at ss_cold, the energy output 0.35 V at ff_cold). The 10 ns step
* is for the same reason: the aux fold node jumps when the pair leaves full steering, and 20 ns
* steps stall there at tt.
foreach rise 1 10
  if $rise = 1
    alter @vsup33[pwl] = [ 0 0 1u $&supply33 ]
    alter @vsup12[pwl] = [ 0 0 1u $&supply12 ]
  else
    alter @vsup33[pwl] = [ 0 0 10u $&supply33 ]
    alter @vsup12[pwl] = [ 0 0 1u 0 11u $&supply12 ]
  end
  tran 10n $&stop 0 10n

  let error = abs(v(in) - const.target)
  let aux = i(v.xdut.vprobe_aux)
  let outside = (error gt 0.01) or (aux lt const.aux_half)
  let last_outside = vecmax(time * outside)
  let tail = length(time) - 1
  if outside[tail] gt 0 or time[tail] lt 0.999 * const.stop
    let settle = const.stop
  else
    let settle = last_outside
  end
  let settle_case = settle * 1e6
  let tin_case = vecmax(v(xdut.tin))
  let drain_case = vecmax(v(xdut.drain))

  * RELEASE
  * The pedestal's power-up bypass lets go when its switch gate passes half of vdd33 for the last
  * time. The step is the largest departure of in over the 3 us after the release from its mean
  * over the microsecond that ends 1 us before it, so a good start, settled long before, adds
  * nothing. A release that the record does not cover with those 3 us reads as a step of 1 V.
  let gate_low = v(xdut.xpedestal.por33_n) lt (const.supply33 / 2)
  let release = vecmax(time * gate_low)
  let before = (time ge release - 2e-6) and (time lt release - 1e-6)
  let after = (time ge release) and (time le release + 3e-6)
  if release + 3e-6 gt time[tail] or mean(before) = 0
    let step_case = 1000
  else
    let level = mean(v(in) * before) / mean(before)
    let step_case = vecmax(abs(v(in) - level) * after) * 1e3
  end
  let release_case = release * 1e6
  echo vdd33 rise $rise us: settle $&settle_case us, timing input peak $&tin_case V, mirror input peak $&drain_case V, release $&release_case us, step $&step_case mV
  if settle_case > $settle_worst
    set settle_worst = $&settle_case
  end
  if tin_case > $tin_worst
    set tin_worst = $&tin_case
  end
  if drain_case > $drain_worst
    set drain_worst = $&drain_case
  end
  if release_case > $release_latest
    set release_latest = $&release_case
  end
  if step_case > $step_worst
    set step_worst = $&step_case
  end
  let const.count = const.count + 1
end

if const.count < 2
  let settle_us = 1000
  let release_step_mv = 1000
else
  let settle_us = $settle_worst
  let release_step_mv = $step_worst
end
let timing_input_max_v = $tin_worst
let drain_max_v = $drain_worst
let release_us = $release_latest
print settle_us
print timing_input_max_v
print drain_max_v
print release_us
print release_step_mv
.endc
.end
