.subckt channel in vtrim ibias_hv ibias_lv vref_t vref_e vth_t vth_e out_t out_e vdd33 vdd12 vss

* BIAS
Xbias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 vss bias

* TRIM PATH
Xpedestal vtrim vtrim_f tin ib_pd vdd33 vdd12 vss pedestal

* INPUT STAGE
Xaux vtrim_f in gate_aux vdd33_aux vss aux_amp
Xrgc in gate drain tin eac vbp vbpc vdd33 vss rgc

* MIRROR LOAD
Xmirror drain tcopy eac ein ib_mirhv vac vss mirror

* TIAS
Xtia_t tin vref_t tout ib_tt vdd12 vss tia_timing
Xrestorer tin tout vref_t ib_rs vdd12 vss restorer
Xtia_e ein vref_e eout ib_te vdd12 vss tia_energy

* DISCRIMINATORS
Xcomp_t tout vth_t out_t ib_ct vdd12 vss comparator_t
Xcomp_e eout vth_e out_e ib_ce vdd12 vss comparator_e

* PROBES
* Zero-volt sources for the benches: the timing copy into its TIA, the aux amplifier's supply,
* and the loop break at the gate of M1.
Vprobe_tcopy tcopy tin 0
Vprobe_aux vdd33 vdd33_aux 0
Vprobe_gate gate_aux gate 0

* WIRE LOADS
* Estimated routing to the input pad, between the drawn input stage and the mirror, and into both
* TIA inputs. The drawn cells carry their own wiring from extraction.
Xw_in in vss cparasitic c=300f
Xw_drain drain vss cparasitic c=60f
Xw_tin tin vss cparasitic c=60f
Xw_ein ein vss cparasitic c=60f

.ends channel
