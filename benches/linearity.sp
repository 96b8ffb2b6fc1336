linearity: energy TIA peak above its baseline from 1 pC to 100 pC
.param vtrim=1.95 vth_t=0.75 vth_e=0.35 charge_pc=1
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xq cathode junction charge q={charge_pc*1e-12} t0=0.2u

.control
save xdut.eout
save xdut.tcopy xdut.xmirror.nt

* ONE CHARGE A RUN
* The run starts at 0.15 us, so its first point is the baseline just before the pulse.
foreach charge 1 2 5 10 20 50 100
  alterparam charge_pc = $charge
  reset
  tran 0.5n 0.5u 0.15u
  let base = v(xdut.eout)[0]
  let peak_mv = (vecmax(v(xdut.eout)) - base) * 1e3
  echo peak_$charge = $&peak_mv
end

* TIMING COPY HEADROOM AT 100 PC
* Lowest Vds over the pulse, for the cascode and for the bottom units. The extracted mirror has its
* devices renumbered finger by finger, so node voltages serve here in place of device Vdsat.
let cascode = v(xdut.tcopy) - v(xdut.xmirror.nt)
let bottom = v(xdut.xmirror.nt)
let cascode_vds_mv = vecmin(cascode) * 1e3
let bottom_vds_mv = vecmin(bottom) * 1e3
print cascode_vds_mv bottom_vds_mv
.endc
.end
