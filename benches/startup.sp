startup: power-up from zero supplies, settling of the input node and the timing input peak
.param vtrim=1.95 vth_t=1.0 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save in xdut.tin xdut.drain v.xdut.vprobe_aux#branch
let supply33 = @vsup33[dc]
let supply12 = @vsup12[dc]
let target = @vtrim_src[dc]
let stop = 25e-6
let count = 0
set settle_worst = 0
set tin_worst = 0
set drain_worst = 0

* The judgement uses vtrim and a fixed half of the aux bias, never the end of the run.
let aux_half = 1.35e-3

* The timing threshold sits high because the comparator's hysteresis snap during the vdd12 ramp
* stops the run with "timestep too small" at 0.75 V. The 10 ns step is for the same reason: the
* aux fold node jumps when the pair leaves full steering, and 20 ns steps stall there at tt.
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
  echo vdd33 rise $rise us: settle $&settle_case us, timing input peak $&tin_case V, mirror input peak $&drain_case V
  if settle_case > $settle_worst
    set settle_worst = $&settle_case
  end
  if tin_case > $tin_worst
    set tin_worst = $&tin_case
  end
  if drain_case > $drain_worst
    set drain_worst = $&drain_case
  end
  let const.count = const.count + 1
end

if const.count < 2
  let settle_us = 1000
else
  let settle_us = $settle_worst
end
let timing_input_max_v = $tin_worst
let drain_max_v = $drain_worst
print settle_us
print timing_input_max_v
print drain_max_v
.endc
.end
