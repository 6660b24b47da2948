KETLD collector-emitter stress at full swing
* ==============================================================================
* vce.sp : outer-level pattern at codes 0, 16 and 31
* ==============================================================================

.param code=16
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include lane.inc
.include outer_pattern.inc

* highest swing setting, since a host may choose any
.param setting=3

VCC    VCC    0      dc {vdd} sin({vdd} {ripple/2} {fripple})

.csparam tstop={44*tsym}

* The run goes 10 ps past the pattern's last corner, where a step at the
* very end stalled the solver at ss_hot.
.csparam tend={44*tsym+10p}
.csparam tfrom={4*tsym}

.control
save v(outp) v(outn) v(vcc) v(xdut.b3p) v(xdut.b3n)
+ v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.e1) v(xdut.xcore.e2)
+ v(xdut.xcore.e5) v(xdut.xcore.e6)
+ v(xdut.xpre.e7) v(xdut.xpre.e8) v(xdut.xpre.pcn) v(xdut.xpre.pcp)
+ v(xdut.xpre.s9) v(xdut.xpre.s10) v(xdut.xpre.c9) v(xdut.xpre.c10) v(xdut.xpre.c11) v(xdut.xpre.c12)
+ v(xdut.xpre.ncb) v(xdut.xpre.cbs) v(xdut.xpre.ecb)
+ v(xdut.xpre.fp) v(xdut.xpre.fn) v(xdut.xpre.da) v(xdut.xpre.oa) v(xdut.xpre.ea) v(xdut.xpre.eb)
+ v(xdut.xpre.etc) v(xdut.xpre.ete) v(xdut.xpre.ei) v(xdut.xpre.eit)
+ v(xdut.gmp) v(xdut.gmn)
+ v(xdut.nb) v(xdut.tail) v(xdut.xbias.crc) v(xdut.xbias.ch) v(xdut.xbias.cht) v(xdut.xbias.nbt)
+ v(xdut.xbias.er0) v(xdut.xbias.er1) v(xdut.xbias.er2) v(xdut.xbias.er3)
+ v(xdut.xbias.er4) v(xdut.xbias.er5) v(xdut.xbias.er6) v(xdut.xbias.er7)
+ v(xdut.xbias.di) v(xdut.xbias.ei)
+ v(xdut.xbias.d0) v(xdut.xbias.d1) v(xdut.xbias.d2) v(xdut.xbias.d3) v(xdut.xbias.d4)
+ v(xdut.xbias.es0) v(xdut.xbias.es1) v(xdut.xbias.es2) v(xdut.xbias.es3)
+ v(xdut.xbias.es4a) v(xdut.xbias.es4b)
+ v(xdut.xbias.et0) v(xdut.xbias.et1) v(xdut.xbias.et2) v(xdut.xbias.et3)
+ v(xdut.xbias.et4) v(xdut.xbias.et5) v(xdut.xbias.et6) v(xdut.xbias.et7)
+ v(xdut.xbias.et8) v(xdut.xbias.et9) v(xdut.xbias.et10) v(xdut.xbias.et11)
+ v(xdut.xbias.et12) v(xdut.xbias.et13) v(xdut.xbias.et14) v(xdut.xbias.et15)

foreach trim 0 16 31
  alterparam code=$trim
  reset
  tran 1p $&tend 0 1p

  * Q1 to Q6
  let core = vector(6)
  let q1 = v(xdut.xcore.xp)-v(xdut.xcore.e1)
  meas tran vq1 max q1 from=$&tfrom to=$&tstop
  let q2 = v(xdut.xcore.xn)-v(xdut.xcore.e2)
  meas tran vq2 max q2 from=$&tfrom to=$&tstop
  let q3 = v(outp)-v(xdut.xcore.xp)
  meas tran vq3 max q3 from=$&tfrom to=$&tstop
  let q4 = v(outn)-v(xdut.xcore.xn)
  meas tran vq4 max q4 from=$&tfrom to=$&tstop
  let q5 = v(xdut.b3p)-v(xdut.xcore.e5)
  meas tran vq5 max q5 from=$&tfrom to=$&tstop
  let q6 = v(xdut.b3n)-v(xdut.xcore.e6)
  meas tran vq6 max q6 from=$&tfrom to=$&tstop
  let core[0] = vq1
  let core[1] = vq2
  let core[2] = vq3
  let core[3] = vq4
  let core[4] = vq5
  let core[5] = vq6
  let vce_max_v = vecmax(core)

  * Q7 to Q14, the cascode line's sink and the offset loop's HBTs
  let front = vector(13)
  let q7 = v(vcc)-v(xdut.xpre.e7)
  meas tran vq7 max q7 from=$&tfrom to=$&tstop
  let q8 = v(vcc)-v(xdut.xpre.e8)
  meas tran vq8 max q8 from=$&tfrom to=$&tstop
  let q9 = v(xdut.xpre.c9)-v(xdut.xpre.s9)
  meas tran vq9 max q9 from=$&tfrom to=$&tstop
  let q10 = v(xdut.xpre.c10)-v(xdut.xpre.s10)
  meas tran vq10 max q10 from=$&tfrom to=$&tstop
  let q11 = v(xdut.xpre.c11)-v(xdut.gmp)
  meas tran vq11 max q11 from=$&tfrom to=$&tstop
  let q12 = v(xdut.xpre.c12)-v(xdut.gmn)
  meas tran vq12 max q12 from=$&tfrom to=$&tstop
  let q13 = v(xdut.xpre.pcn)-v(xdut.xpre.c9)
  meas tran vq13 max q13 from=$&tfrom to=$&tstop
  let q14 = v(xdut.xpre.pcp)-v(xdut.xpre.c10)
  meas tran vq14 max q14 from=$&tfrom to=$&tstop
  let qcb = v(xdut.xpre.cbs)-v(xdut.xpre.ecb)
  meas tran vqcb max qcb from=$&tfrom to=$&tstop
  let front[0] = vq7
  let front[1] = vq8
  let front[2] = vq9
  let front[3] = vq10
  let front[4] = vq11
  let front[5] = vq12
  let front[6] = vq13
  let front[7] = vq14
  let front[8] = vqcb
  let qla = v(xdut.xpre.da)-v(xdut.xpre.ea)
  meas tran vqla max qla from=$&tfrom to=$&tstop
  let qlb = v(xdut.xpre.oa)-v(xdut.xpre.eb)
  meas tran vqlb max qlb from=$&tfrom to=$&tstop
  let qlt = v(xdut.xpre.etc)-v(xdut.xpre.ete)
  meas tran vqlt max qlt from=$&tfrom to=$&tstop
  let qlc = v(xdut.xpre.ei)-v(xdut.xpre.eit)
  meas tran vqlc max qlc from=$&tfrom to=$&tstop
  let front[9]  = vqla
  let front[10] = vqlb
  let front[11] = vqlt
  let front[12] = vqlc
  let vce_front_v = vecmax(front)

  * reference devices
  let bias = vector(33)
  let slot = 0
  foreach unit 0 1 2 3 4 5 6 7
    let qr = v(xdut.xbias.crc)-v(xdut.xbias.er$unit)
    meas tran vqr max qr from=$&tfrom to=$&tstop
    let bias[slot] = vqr
    let slot = slot + 1
  end

  * beta helpers, each group on one collector, base and emitter node
  let qh = v(xdut.xbias.ch)-v(xdut.nb)
  meas tran vqh max qh from=$&tfrom to=$&tstop
  let qht = v(xdut.xbias.cht)-v(xdut.xbias.nbt)
  meas tran vqht max qht from=$&tfrom to=$&tstop
  let bias[slot] = vqh
  let slot = slot + 1
  let bias[slot] = vqht
  let slot = slot + 1

  * DAC sources, I_0 and bits 0 to 4
  let qi = v(xdut.xbias.di)-v(xdut.xbias.ei)
  meas tran vqi max qi from=$&tfrom to=$&tstop
  let bias[slot] = vqi
  let slot = slot + 1
  foreach bit 0 1 2 3
    let qs = v(xdut.xbias.d$bit)-v(xdut.xbias.es$bit)
    meas tran vqs max qs from=$&tfrom to=$&tstop
    let bias[slot] = vqs
    let slot = slot + 1
  end
  foreach half a b
    let qs = v(xdut.xbias.d4)-v(xdut.xbias.es4$half)
    meas tran vqs max qs from=$&tfrom to=$&tstop
    let bias[slot] = vqs
    let slot = slot + 1
  end

  * tail sinks
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qt = v(xdut.tail)-v(xdut.xbias.et$unit)
    meas tran vqt max qt from=$&tfrom to=$&tstop
    let bias[slot] = vqt
    let slot = slot + 1
  end
  let vce_bias_v = vecmax(bias)

  * output swing at this code, peak to peak
  let vdiff = v(outp) - v(outn)
  meas tran outer_ppd pp vdiff from=$&tfrom to=$&tstop
  print vce_max_v vce_front_v vce_bias_v outer_ppd
end
.endc

.end
