model tia: static transfer of both TIAs with their bias
Vsup vdd12 0 {vdd}
Vsup33 vdd33 0 {vdd33}
Ibias_hv 0 ibias_hv 20u
Ibias_lv 0 ibias_lv 10u
Vref_t vref_t 0 0.70
Vref_e vref_e 0 0.30

Xbias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 0 bias
Xtia_t tin vref_t tout ib_tt vdd12 0 tia_timing
Xtia_e ein vref_e eout ib_te vdd12 0 tia_energy

* SIGNAL
* Each copy pulls its current out of the TIA input, so the output rises.
Isink_t tin 0 dc 0
Isink_e ein 0 dc 0

.control
save tout eout
dc isink_e 0 60u 1u
let rise = v(eout) - v(eout)[0]
wrdata tia_energy.txt rise
dc isink_t 0 60u 1u
let rise = v(tout) - v(tout)[0]
wrdata tia_timing.txt rise
.endc
.end
