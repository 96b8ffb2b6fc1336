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
set index = 0
foreach trim 1.70 1.95 2.20
  alter vtrim_src dc = $trim
  ac dec 50 1meg 25meg
  let zre = real(v(in) / i(vprobe_in))
  let zim = imag(v(in) / i(vprobe_in))
  wrdata zin_{$index}.txt zre zim
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
