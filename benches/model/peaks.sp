model peaks: energy TIA peak above its baseline on transistors
.param vtrim=1.95 vth_t=0.75 vth_e=0.35 charge_pc=1
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xq cathode junction charge q={charge_pc*1e-12} t0=0.3u

.control
save xdut.eout

* ONE CHARGE A RUN
* The run starts at 0.25 us, so its first point is the baseline just before the pulse.
foreach charge 1 3 10 30 100
  alterparam charge_pc = $charge
  reset
  tran 0.5n 0.65u 0.25u
  let peak_mv = (vecmax(v(xdut.eout)) - v(xdut.eout)[0]) * 1e3
  echo transistor_peak_$charge = $&peak_mv
end
.endc
.end
