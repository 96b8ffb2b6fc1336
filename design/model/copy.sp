model copy: energy copy of the input stage and mirror into a held TIA input
.param vtrim=1.95 charge_pc=1
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd12 0 {vdd}
Ibias_hv 0 ibias_hv 20u
Ibias_lv 0 ibias_lv 10u
Vtrim_src vtrim 0 {vtrim}
Vcathode cathode 0 0
Xsensor anode cathode junction sipm
Vprobe_in anode in 0
Xq cathode junction charge q={charge_pc*1e-12} t0=2u

Xbias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 0 bias
Xpedestal vtrim vtrim_f tin ib_pd vdd33 vdd12 0 pedestal
Xaux vtrim_f in gate vdd33 0 aux_amp
Xrgc in gate drain tin eac vbp vbpc vdd33 0 rgc
Xmirror drain tin eac ein ib_mirhv vac 0 mirror

* TIA INPUTS HELD
* Both TIA inputs sit at their virtual grounds, so the sources take the branch currents.
Vhold_t tin 0 0.70
Vhold_e ein 0 0.30

.control
save i(vprobe_in) i(vhold_e)
foreach charge 1 100
  alterparam charge_pc = $charge
  reset
  tran 0.5n 2.3u 1.95u
  let copy = i(vhold_e) - i(vhold_e)[0]
  let input = i(vprobe_in) - i(vprobe_in)[0]
  let copy_peak = vecmax(copy)
  let copy_min = vecmin(copy)
  let input_peak = vecmax(input)
  print copy_peak copy_min input_peak
end
.endc
.end
