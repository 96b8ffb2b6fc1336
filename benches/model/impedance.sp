model impedance: input impedance and branch transimpedances of the channel, small signal
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* TEST CURRENT
* Injected at the sensor junction, so the sensor stays in place across the channel input.
Itest 0 junction dc 0 ac 1

.control
save in i(vprobe_in) xdut.tout xdut.eout
ac dec 20 10k 1g
let current = i(vprobe_in)
let zin_re = real(v(in) / current)
let zin_im = imag(v(in) / current)
let zt_re = real(v(xdut.tout) / current)
let zt_im = imag(v(xdut.tout) / current)
let ze_re = real(v(xdut.eout) / current)
let ze_im = imag(v(xdut.eout) / current)
wrdata impedance.txt zin_re zin_im zt_re zt_im ze_re ze_im
.endc
.end
