* Bench board around the channel: supplies, references with real source impedances,
* the sensor on its bias supply, and a kit inverter on each output as the TDC input.
* The deck sets vtrim, vth_t and vth_e (volts) before including this file.

* SUPPLIES
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd12 0 {vdd}
Vground vss 0 0

* BENCH CURRENTS
Ibias_hv 0 ibias_hv 20u
Ibias_lv 0 ibias_lv 10u

* REFERENCES
Vtrim_src vtrim_s 0 {vtrim}
* The trim DAC drives the pin through 10 ohm and a 100 nF board capacitor, a filter that keeps
* its noise below 160 kHz, far under the timing band.
Rtrim vtrim_s vtrim 10
Ctrim vtrim 0 100n
Vref_t_src vref_t_s 0 0.70
Rref_t vref_t_s vref_t 1k
Vref_e_src vref_e_s 0 0.30
Rref_e vref_e_s vref_e 1k
Vth_t_src vth_t_s 0 {vth_t}
Rth_t vth_t_s vth_t 1k
Vth_e_src vth_e_s 0 {vth_e}
Rth_e vth_e_s vth_e 1k

* SENSOR
Vcathode cathode 0 0
Xsensor anode cathode junction sipm
Vprobe_in anode in 0

* CHANNEL
Xdut in vtrim ibias_hv ibias_lv vref_t vref_e vth_t vth_e out_t out_e vdd33 vdd12 vss channel

* TDC INPUTS
Xtdc_t tdc_t out_t vdd12 vss sg13g2_inv_1
Xtdc_e tdc_e out_e vdd12 vss sg13g2_inv_1
