KETLD doubler alone against its antiphase drive
* ==============================================================================
* doubler.sp : Q3 and Q4 driven at emitter and base
* ==============================================================================
* The drive follows the BVD linearity paper, section II, with a signal
* current at the doubler emitters and an antiphase voltage at its bases. Both
* come from ideal sources, which only a bench may hold.

.param quiescent=16m
.csparam quiescent={quiescent}
.csparam swing={vout_ppd/4}
.csparam supply={vdd}
.csparam frequency={tone}

VCC    VCC    0      {vdd}

* ------------------------------------------------------------------------------
* Doubler and loads, as drawn in ketld_core
* ------------------------------------------------------------------------------
XQ3A   OUTP   B3P    XP     0      npn13G2 Nx=8
XQ3B   OUTP   B3P    XP     0      npn13G2 Nx=8
XQ4A   OUTN   B3N    XN     0      npn13G2 Nx=8
XQ4B   OUTN   B3N    XN     0      npn13G2 Nx=8

XRLPA  VCC    OUTP   0      rppd w=10u l=3.58u
XRLPB  VCC    OUTP   0      rppd w=10u l=3.58u
XRLNA  VCC    OUTN   0      rppd w=10u l=3.58u
XRLNB  VCC    OUTN   0      rppd w=10u l=3.58u
CMP    OUTP   0      {cmod}
CMN    OUTN   0      {cmod}

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
IEP    XP     0      dc {quiescent} sin({quiescent} 0 {tone})
IEN    XN     0      dc {quiescent} sin({quiescent} 0 {tone})
VBP    B3P    0      dc {vdd-0.7} sin({vdd-0.7} 0 {tone})
VBN    B3N    0      dc {vdd-0.7} sin({vdd-0.7} 0 {tone})

.control
save v(outp) v(outn) v(b3p) v(b3n) v(xp) v(xn)

* base at the output's own DC level, so V_BC is zero at rest
op
setplot const
let vq = (op1.v(outp) + op1.v(outn)) / 2
alter @vbp[dc] = $&vq
alter @vbn[dc] = $&vq
op
setplot const
let vout_q = (op2.v(outp) + op2.v(outn)) / 2
let vbc_q_mv = 1e3 * (op2.v(b3p) - op2.v(outp))

* Terms of the cancellation condition, xi I_E v_sig = I_sig V_T, with
* xi = exp(V_BC/V_T) at rest. The sweep steps the ratio of the two sides,
* so the condition holds at ratio 1. I_sig gives the lane's output swing.
let vt = 8.617333e-5 * ($temp + 273.15)
let xi = exp(1e-3 * vbc_q_mv / vt)
let modulation = swing / (supply - vout_q)
let isig = modulation * quiescent
print vout_q
print vbc_q_mv
print xi
print modulation

* Settle 20 periods, past the thermal time constant of the Nx=8 devices,
* then the two analysis windows of 4 periods each.
let tstep = 1 / (500 * frequency)
let tstop = 28 / frequency

* Fine steps past 40, where the base swings further than the output. The
* sweep stops after the first drive that takes Q3 or Q4 past 1.5 V.
foreach ratio 0 0.25 0.5 0.75 1 1.25 1.5 2 2.5 3 4 5 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38
+ 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 75 80 85 90
  setplot const
  let vsig = $ratio * vt * isig / (xi * quiescent)
  let vsig_neg = -vsig
  let isig_neg = -isig
  alter @iep[sin] = [ $&quiescent $&isig $&frequency ]
  alter @ien[sin] = [ $&quiescent $&isig_neg $&frequency ]
  alter @vbp[sin] = [ $&vout_q $&vsig_neg $&frequency ]
  alter @vbn[sin] = [ $&vout_q $&vsig $&frequency ]
  tran $&tstep $&tstop 0 $&tstep
  set record = doubler_{$ratio}.raw
  write $record v(outp) v(outn) v(b3p) v(b3n) v(xp) v(xn)
  let vce_p = vecmax(v(outp) - v(xp))
  let vce_n = vecmax(v(outn) - v(xn))
  if vce_p > 1.5
    break
  end
  if vce_n > 1.5
    break
  end
end
.endc

.end
