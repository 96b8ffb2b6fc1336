timing_loop: phase margin of the timing TIA loop with its input network
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save xdut.tin vref_t

* LOOP GAIN FROM THE REFERENCE
* The reference reaches the loop only through the amplifier's non-inverting input, so with an AC
* source on it the output is A (vref - in) and the input is beta times the output. The return
* ratio is then v(in) / (v(vref) - v(in)), and the operating point is left untouched.
alter vref_t_src ac = 1
ac dec 50 10k 2g
let loop_gain = v(xdut.tin) / (v(vref_t) - v(xdut.tin))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db = 0 fall = 1
meas ac loop_phase find loop_deg at = crossover_hz
let dc_gain_db = loop_db[0]
print dc_gain_db
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg
.endc
.end
