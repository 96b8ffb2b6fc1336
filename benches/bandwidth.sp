bandwidth: current bandwidth from the sensor into the timing branch
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* SIGNAL CURRENT
Isignal 0 junction dc 0 ac 1

.control
save v.xdut.vprobe_tcopy#branch
ac dec 50 100k 1g

* Gain relative to its value at 100 kHz, where the copy ratio holds
let gain = mag(i(v.xdut.vprobe_tcopy))
let gain_db = db(gain / gain[0])
meas ac bw_hz when gain_db = -3 fall=1
let bw_timing_mhz = bw_hz / 1e6
print bw_timing_mhz
.endc
.end
