linearity: energy TIA peak above its baseline from 1 pC to 100 pC
.param vtrim=1.95 vth_t=0.75 vth_e=0.35 charge_pc=1
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xq cathode junction charge q={charge_pc*1e-12} t0=2u

.control
save xdut.eout
save @n.xdut.xmirror.xmtc.nsg13_lv_nmos[vds] @n.xdut.xmirror.xmtc.nsg13_lv_nmos[vdss]
save @n.xdut.xmirror.xmt1.nsg13_lv_nmos[vds] @n.xdut.xmirror.xmt1.nsg13_lv_nmos[vdss]

* ONE CHARGE A RUN
* The run starts at 1.95 us, so its first point is the baseline just before the pulse.
foreach charge 1 2 5 10 20 50 100
  alterparam charge_pc = $charge
  reset
  tran 0.5n 2.3u 1.95u
  let base = v(xdut.eout)[0]
  let peak_mv = (vecmax(v(xdut.eout)) - base) * 1e3
  echo peak_$charge = $&peak_mv
end

* TIMING COPY HEADROOM AT 100 PC
* Worst instant over the pulse, for the cascode and for one bottom unit.
let cascode = @n.xdut.xmirror.xmtc.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xmtc.nsg13_lv_nmos[vdss]
let bottom = @n.xdut.xmirror.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xmirror.xmt1.nsg13_lv_nmos[vdss]
let cascode_mv = vecmin(cascode) * 1e3
let bottom_mv = vecmin(bottom) * 1e3
echo cascode_headroom_mv = $&cascode_mv
echo bottom_headroom_mv = $&bottom_mv
let timing_copy_headroom_mv = min(cascode_mv, bottom_mv)
print timing_copy_headroom_mv
.endc
.end
