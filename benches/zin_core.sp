zin_core: input impedance of the drawn core with the sensor model, 1 MHz to 25 MHz, over the trim range
.param vtrim=1.95
.include benches/sensor.spice
.include cells/bias.spice
.include cells/tia_timing.spice
.include cells/tia_energy.spice

* SUPPLIES AND BENCH CURRENTS
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd12 0 {vdd}
Vground vss 0 0
Ibias_hv 0 ibias_hv 20u
Ibias_lv 0 ibias_lv 10u

* TRIM AND REFERENCES
* The trim reaches the aux amplifier through the board's 10 ohm and 100 nF, as in the channel benches.
Vtrim_src vtrim_s 0 {vtrim}
Rtrim vtrim_s vtrim 10
Ctrim vtrim 0 100n
Vref_t_src vref_t 0 0.70
Vref_e_src vref_e 0 0.30

* SENSOR
Vcathode cathode 0 0
Xsensor anode cathode junction sipm
Vprobe_in anode in 0
Itest 0 junction dc 0 ac 1

* CORE
* The drawn cells as the channel wires them, with their bias cell and both TIAs as loads.
Xbias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 vss bias
Vprobe_aux vdd33 vdd33_aux 0
Xaux vtrim in gate vdd33_aux vss aux_amp
Xrgc in gate drain tin eac vbp vbpc vdd33 vss rgc
Xmirror drain tin eac ein ib_mirhv vac vss mirror
Xtia_t tin vref_t tout ib_tt vdd12 vss tia_timing
Xtia_e ein vref_e eout ib_te vdd12 vss tia_energy
Xw_in in vss cparasitic c=300f
Xw_drain drain vss cparasitic c=60f

.control
save in i(vprobe_in)
set index = 0
foreach trim 1.70 1.95 2.20
  alter vtrim_src dc = $trim
  ac dec 50 1meg 25meg
  let zre = real(v(in) / i(vprobe_in))
  let zim = imag(v(in) / i(vprobe_in))
  wrdata zin_{$index}.txt zre zim
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
