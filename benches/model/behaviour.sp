model behaviour: energy TIA peak above its baseline on the Verilog-A model
.param vtrim=1.95 vth_t=0.75 vth_e=0.35 charge_pc=1
.include benches/sensor.spice

* BENCH
Vsup12 vdd12 0 {vdd}
Vtrim_src vtrim 0 {vtrim}
Vref_t_src vref_t 0 0.70
Vref_e_src vref_e 0 0.30
Vth_t_src vth_t 0 {vth_t}
Vth_e_src vth_e 0 {vth_e}
Vcathode cathode 0 0
Xsensor anode cathode junction sipm
Vprobe_in anode in 0
Nchannel in vtrim vref_t vref_e vth_t vth_e out_t out_e tout eout vdd12 0 channel_model

* CHARGE
Xq cathode junction charge q={charge_pc*1e-12} t0=0.3u

* BOARD SOURCES
* A second channel with its own sensor, every reference through 1 kOhm and the trim with no
* capacitor at the pin, as a trim DAC may drive it.
Rtrim_board vtrim vtrim_b 1k
Rref_t_board vref_t vref_t_b 1k
Rref_e_board vref_e vref_e_b 1k
Rth_t_board vth_t vth_t_b 1k
Rth_e_board vth_e vth_e_b 1k
Xsensor_b anode_b cathode junction_b sipm
Nboard anode_b vtrim_b vref_t_b vref_e_b vth_t_b vth_e_b out_t_b out_e_b tout_b eout_b vdd12 0 channel_model
Xq_b cathode junction_b charge q={charge_pc*1e-12} t0=0.3u

.control
save eout eout_b
foreach charge 1 3 10 30 100
  alterparam charge_pc = $charge
  reset
  tran 0.5n 0.65u 0.25u
  let peak_mv = (vecmax(v(eout)) - v(eout)[0]) * 1e3
  let board_mv = (vecmax(v(eout_b)) - v(eout_b)[0]) * 1e3
  echo model_peak_$charge = $&peak_mv
  echo model_board_peak_$charge = $&board_mv
end
.endc
.end
