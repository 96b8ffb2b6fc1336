jitter: timing jitter at 1 pC from .noise and the output slope at the 50 fC level
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGES
* The 50 fC pulse gives the threshold level, and the 1 pC pulse 0.5 us later is timed against it.
Xq_threshold cathode junction charge q=50f t0=0.2u
Xq_event cathode junction charge q=1p t0=0.7u

.control

* NOISE
* Noise does not run under KLU, so the sparse solver is chosen here.
option sparse
alter vcathode ac = 1
noise v(xdut.tout) vcathode dec 20 10k 1g
let noise_v = onoise_total
set noise_rms = $&noise_v
let noise_mv = noise_v * 1e3
print noise_mv

* SLOPE AT THE THRESHOLD
save xdut.tout
tran 0.1n 0.9u 0.15u
let base = v(xdut.tout)[0]
meas tran top_threshold max v(xdut.tout) from=0.2u to=0.6u
let level = top_threshold
meas tran crossing when v(xdut.tout) = $&level rise = 1 from = 0.65u
let slope = deriv(v(xdut.tout))
meas tran slope_v_per_s find slope at = crossing
let slope_mv_per_ns = slope_v_per_s * 1e-6
print slope_mv_per_ns

let jitter_ps = $noise_rms / slope_v_per_s * 1e12
print jitter_ps
.endc
.end
