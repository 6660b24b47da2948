KETLD differential AC response
* ==============================================================================
* ac.sp : small-signal response from the 50 ohm source
* ==============================================================================

.param code=16
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      {vdd}
VSIG   SP     SM     dc 0 ac 1

* PAM4 levels held 300 ps each, for the static transfer. That is long
* against the lane's 10 ps time constant and short against the HBTs'
* thermal ones, so the levels are read at the quiescent temperature.
.param tlev=300p tstep=20p
VLEV   SM     SN     pwl(0 0 {tlev} 0
+ {tlev+tstep}   {-vin_ppd}   {2*tlev}   {-vin_ppd}
+ {2*tlev+tstep} {vin_ppd}    {3*tlev}   {vin_ppd}
+ {3*tlev+tstep} {-vin_ppd/3} {4*tlev}   {-vin_ppd/3}
+ {4*tlev+tstep} {vin_ppd/3}  {5*tlev}   {vin_ppd/3})
.csparam tend={5*tlev}
.csparam t0a={2*tlev-50p} t0b={2*tlev}
.csparam t3a={3*tlev-50p} t3b={3*tlev}
.csparam t1a={4*tlev-50p} t1b={4*tlev}
.csparam t2a={5*tlev-50p} t2b={5*tlev}

.control
* doubler base level at the ends of the code range
alterparam code=0
reset
op
let b3_low = v(xdut.b3p)
alterparam code=31
reset
op
let b3_shift_mv = 1e3 * (v(xdut.b3p) - op1.b3_low)
print b3_shift_mv

alterparam code=16
reset
ac dec 40 100e6 60e9

* response for the recorded curves (make curves)
write ac.raw v(inp) v(inn) v(outp) v(outn)

* gain from the pins
let vin     = v(inp) - v(inn)
let gain    = db((v(outp) - v(outn)) / vin)
meas ac gain_db find gain at=1e8
meas ac peak_db max gain
let edge    = gain_db - 3
meas ac bw when gain=edge fall=last
let bw_ghz  = bw / 1e9
let peaking_db = peak_db - gain_db
print bw_ghz peaking_db

* group delay's spread over the PAM4 band
let delay_ps = -1e12 * deriv(cph((v(outp) - v(outn)) / vin)) / (2 * pi)
meas ac delay_max max delay_ps from=1e9 to=14e9
meas ac delay_min min delay_ps from=1e9 to=14e9
let delay_spread_ps = delay_max - delay_min
print delay_spread_ps

* base drive against the output at the tone frequency
let phase   = 180 / pi * (cph(v(outp) - v(outn)) - cph(v(xdut.b3p) - v(xdut.b3n)))
meas ac b3_phase_deg find phase at=1e9

* static transfer at the four PAM4 levels
tran 1p $&tend 0 1p
let vout = v(outp) - v(outn)
meas tran lev0 avg vout from=$&t0a to=$&t0b
meas tran lev3 avg vout from=$&t3a to=$&t3b
meas tran lev1 avg vout from=$&t1a to=$&t1b
meas tran lev2 avg vout from=$&t2a to=$&t2b
let static_swing_v = abs(lev3 - lev0)
let middle = (lev0 + lev3) / 2
let es1 = (lev1 - middle) / (lev0 - middle)
let es2 = (lev2 - middle) / (lev3 - middle)
let spacing = vector(4)
let spacing[0] = 3 * es1
let spacing[1] = 3 * es2
let spacing[2] = 2 - 3 * es1
let spacing[3] = 2 - 3 * es2
let static_rlm = vecmin(spacing)
print static_swing_v static_rlm

* overshoot of the full-swing step from the lowest level to the highest
meas tran step_peak max vout from=$&t0b to=$&t3b
let step_overshoot_pct = 100 * (step_peak - lev3) / (lev3 - lev0)
print step_overshoot_pct

* Gain and bandwidth at the other swing settings. The shunts sit beside the
* peaking capacitor, so each step moves the bandwidth as well as the gain.
foreach step 1 2 3
  alterparam setting=$step
  reset
  ac dec 40 100e6 60e9
  let vin_step  = v(inp) - v(inn)
  let gain_step = db((v(outp) - v(outn)) / vin_step)
  meas ac gain_step_db find gain_step at=1e8
  meas ac peak_step_db max gain_step
  let edge_step = gain_step_db - 3
  meas ac bw_step when gain_step=edge_step fall=last
  let bw_step_ghz = bw_step / 1e9
  let peaking_step_db = peak_step_db - gain_step_db
  echo "setting = $step"
  print gain_step_db bw_step_ghz peaking_step_db
end
.endc

.end
