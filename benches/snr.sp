snr: timing branch SNR at 100 fC, peak over rms output noise from .noise
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CHARGE
Xq cathode junction charge q=100f t0=0.2u

.control
* NOISE
* Noise does not run under KLU, so the sparse solver is chosen here. Its operating point starts from
* the one that KLU finds first, because at ss_cold the sparse solver alone falls back to a
* transient start that leaves the restorer unsettled.
op
option sparse
alter vcathode ac = 1
noise v(xdut.tout) vcathode dec 20 10k 1g
let noise_mv = onoise_total * 1e3
set noise_rms_mv = $&noise_mv
print noise_mv

* PEAK
save xdut.tout
* The run starts at 0.15 us, so its first point is the baseline just before the pulse.
tran 0.2n 0.5u 0.15u
let base = v(xdut.tout)[0]
let peak_mv = (vecmax(v(xdut.tout)) - base) * 1e3
print peak_mv

let snr_db = 20 * log10(peak_mv / $noise_rms_mv)
print snr_db
.endc
.end
