power: idle supply power of the channel
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save vdd33 vdd12 i(vsup33) i(vsup12)
tran 10n 5u
* Average over the last 2 us, once the bias has settled.
meas tran i33 avg i(vsup33) from=3u to=5u
meas tran i12 avg i(vsup12) from=3u to=5u
let vdd33_mw = -i33*v(vdd33)[0]*1e3
let vdd12_mw = -i12*v(vdd12)[0]*1e3
let total_mw = vdd33_mw + vdd12_mw
print vdd33_mw
print vdd12_mw
print total_mw
.endc
.end
