energy_gain: energy TIA peak above its baseline for one 10 pC charge, as conversion gain
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xq cathode junction charge q=10p t0=0.2u

.control
save xdut.eout

* The run starts at 0.15 us, so its first point is the baseline just before the charge.
tran 0.5n 0.5u 0.15u
let base = v(xdut.eout)[0]
let peak_mv = (vecmax(v(xdut.eout)) - base) * 1e3
let gain_mv_per_pc = peak_mv / 10
print peak_mv gain_mv_per_pc
.endc
.end
