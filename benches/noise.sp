KETLD differential output noise
* ==============================================================================
* noise.sp : output noise from 10 MHz to 40 GHz, input at rest
* ==============================================================================
* The devices are silent in a transient, so the noise is the small-signal
* estimate of .noise about the operating point.

.param code=16
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0 ac 1

.control
* Force Sparse 1.3 before the noise run, because KLU returns no noise data.
option sparse

* densities and their integral at OUTP - OUTN
noise v(outp, outn) vsig dec 20 10e6 40e9
setplot noise1
let index = 0
while real(frequency[index]) < 0.999e9
  let index = index + 1
end
let out_density_1g_nv = onoise_spectrum[index] * 1e9
let in_density_1g_nv  = inoise_spectrum[index] * 1e9
print out_density_1g_nv in_density_1g_nv

* SNR against the PAM4 level spacing at the lane's nominal 1.5 Vppd. The
* pam4 bench's measured swing cannot be used, because benches share no results.
setplot noise2
let spacing = 1.5 / 3
let noise_mv_rms = onoise_total * 1e3
let snr_db = 20 * log10(spacing / onoise_total)
print noise_mv_rms snr_db
.endc

.end
