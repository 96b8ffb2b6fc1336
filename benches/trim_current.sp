trim_current: current into the trim pin with one or both supplies at zero, over the trim range
.param vtrim=1.95 vth_t=1.0 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save vtrim_src#branch
let supply33 = @vsup33[dc]
let supply12 = @vsup12[dc]
let points = 11
let count = 0
set worst = 0

* OPERATING POINT FALLBACK
* With vdd12 at zero Newton can fail to reach the operating point from the previous state, and
* ngspice then takes it from a transient, by default 10 us long. That stopped inside the pedestal's
* 20 us power-on pulse, with the bypass switch still on and its charging currents taken for the
* trim current (8.7 uA at ss_cold). The fallback runs 1 ms here, so the pulse has decayed.
optran 1 1 1 1u 1m 0

* SUPPLY STATES
* A dead supply is held at 0 V, so any path from the pin into its rail shows in full. Each state
* solves its own operating point, and the trim sweep then steps on from it.
foreach state 1 2 3
  if $state = 1
    set name = "vdd33 at zero"
    alter vsup33 dc = 0
    alter vsup12 dc = $&supply12
  end
  if $state = 2
    set name = "vdd12 at zero"
    alter vsup33 dc = $&supply33
    alter vsup12 dc = 0
  end
  if $state = 3
    set name = "both at zero"
    alter vsup33 dc = 0
    alter vsup12 dc = 0
  end
  dc vtrim_src 1.70 2.20 0.05

  let state_ua = vecmax(abs(i(vtrim_src))) * 1e6
  echo $name: highest trim current $&state_ua uA
  if length(i(vtrim_src)) = const.points
    let const.count = const.count + 1
  end
  if state_ua > $worst
    set worst = "$&state_ua"
  end
end

* A sweep that stopped short counts as a failure.
if const.count < 3
  let trim_current_ua = 1000
else
  let trim_current_ua = $worst
end
print trim_current_ua
.endc
.end
