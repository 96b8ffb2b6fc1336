zin: channel input impedance from 1 MHz to 25 MHz over the trim range
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* TEST CURRENT
* Injected at the sensor junction, so Cd stays in place across the channel input.
Itest 0 junction dc 0 ac 1

.control
save in i(vprobe_in)
set worst = 0
let count = 0
foreach trim 1.70 1.95 2.20
  alter vtrim_src dc = $trim
  ac dec 50 1meg 25meg

  let zin = mag(v(in) / i(vprobe_in))
  let peak = vecmax(zin)
  echo trim $trim V: worst $&peak ohm
  if peak > $worst
    set worst = $&peak
  end
  let const.count = const.count + 1
end

if const.count < 3
  let zin_max_ohm = 1e6
else
  let zin_max_ohm = $worst
end
print zin_max_ohm
.endc
.end
