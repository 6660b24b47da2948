KETLD headroom of the sinks, the cascodes and the output stack
* ==============================================================================
* headroom.sp : lowest sink VCE, cascode margin, Q1 and Q3 VCE
* ==============================================================================

.param code=0
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include lane.inc
.include outer_pattern.inc

VCC    VCC    0      dc {vdd} sin({vdd} {ripple/2} {fripple})

.csparam tstop={44*tsym}
.csparam tend={44*tsym+10p}
.csparam tfrom={4*tsym}
.csparam vin_full={vin_ppd}

.control
save v(outp) v(outn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.e1) v(xdut.xcore.e2)
+ v(xdut.tail) v(xdut.xpre.e7s) v(xdut.xpre.e8s) v(xdut.xpre.pts) v(xdut.xpre.gmps) v(xdut.xpre.gmns)
+ v(xdut.xpre.es7a) v(xdut.xpre.es7b) v(xdut.xpre.es8a) v(xdut.xpre.es8b)
+ v(xdut.xpre.es9a) v(xdut.xpre.es9b) v(xdut.xpre.es9c) v(xdut.xpre.es9d) v(xdut.xpre.es9e)
+ v(xdut.xpre.es11a) v(xdut.xpre.es11b) v(xdut.xpre.es11c) v(xdut.xpre.cbs) v(xdut.xpre.ecb)
+ v(xdut.xpre.es12a) v(xdut.xpre.es12b) v(xdut.xpre.es12c)
+ v(xdut.xpre.etc) v(xdut.xpre.ete) v(xdut.xpre.ei) v(xdut.xpre.eit)
+ v(xdut.xbias.di) v(xdut.xbias.ei)
+ v(xdut.xbias.d0) v(xdut.xbias.d1) v(xdut.xbias.d2) v(xdut.xbias.d3) v(xdut.xbias.d4)
+ v(xdut.xbias.es0) v(xdut.xbias.es1) v(xdut.xbias.es2) v(xdut.xbias.es3)
+ v(xdut.xbias.es4a) v(xdut.xbias.es4b)
+ v(xdut.xbias.et0) v(xdut.xbias.et1) v(xdut.xbias.et2) v(xdut.xbias.et3)
+ v(xdut.xbias.et4) v(xdut.xbias.et5) v(xdut.xbias.et6) v(xdut.xbias.et7)
+ v(xdut.xbias.et8) v(xdut.xbias.et9) v(xdut.xbias.et10) v(xdut.xbias.et11)
+ v(xdut.xbias.et12) v(xdut.xbias.et13) v(xdut.xbias.et14) v(xdut.xbias.et15)
+ v(xdut.xbias.crc) v(xdut.xbias.er0) v(xdut.xbias.er1) v(xdut.xbias.er2) v(xdut.xbias.er3)
+ v(xdut.xbias.er4) v(xdut.xbias.er5) v(xdut.xbias.er6) v(xdut.xbias.er7)

foreach trim 0 31
  alterparam code=$trim

  * ----------------------------------------------------------------------------
  * Operating point, input at rest
  * ----------------------------------------------------------------------------
  alterparam vin_ppd=0
  reset
  op

  * sinks, then the hv cascodes' VDS above VDSAT
  let sink = vector(49)
  let slot = 0
  foreach emitter es7a es7b
    let sink[slot] = v(xdut.xpre.e7s) - v(xdut.xpre.$emitter)
    let slot = slot + 1
  end
  foreach emitter es8a es8b
    let sink[slot] = v(xdut.xpre.e8s) - v(xdut.xpre.$emitter)
    let slot = slot + 1
  end
  foreach emitter es9a es9b es9c es9d es9e
    let sink[slot] = v(xdut.xpre.pts) - v(xdut.xpre.$emitter)
    let slot = slot + 1
  end
  foreach emitter es11a es11b es11c
    let sink[slot] = v(xdut.xpre.gmps) - v(xdut.xpre.$emitter)
    let slot = slot + 1
  end
  foreach emitter es12a es12b es12c
    let sink[slot] = v(xdut.xpre.gmns) - v(xdut.xpre.$emitter)
    let slot = slot + 1
  end
  let sink[slot] = v(xdut.xpre.cbs) - v(xdut.xpre.ecb)
  let slot = slot + 1
  let sink[slot] = v(xdut.xpre.etc) - v(xdut.xpre.ete)
  let slot = slot + 1
  let sink[slot] = v(xdut.xpre.ei) - v(xdut.xpre.eit)
  let slot = slot + 1
  let sink[slot] = v(xdut.xbias.di) - v(xdut.xbias.ei)
  let slot = slot + 1
  foreach bit 0 1 2 3
    let sink[slot] = v(xdut.xbias.d$bit) - v(xdut.xbias.es$bit)
    let slot = slot + 1
  end
  foreach half a b
    let sink[slot] = v(xdut.xbias.d4) - v(xdut.xbias.es4$half)
    let slot = slot + 1
  end
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sink[slot] = v(xdut.tail) - v(xdut.xbias.et$unit)
    let slot = slot + 1
  end
  foreach unit 0 1 2 3 4 5 6 7
    let sink[slot] = v(xdut.xbias.crc) - v(xdut.xbias.er$unit)
    let slot = slot + 1
  end
  let sink_vce_op_v = vecmin(sink)

  let margin = vector(30)
  let margin[0]  = @n.xdut.xpre.xmc7.nsg13_hv_nmos[vds]  - @n.xdut.xpre.xmc7.nsg13_hv_nmos[vdss]
  let margin[1]  = @n.xdut.xpre.xmc8.nsg13_hv_nmos[vds]  - @n.xdut.xpre.xmc8.nsg13_hv_nmos[vdss]
  let margin[2]  = @n.xdut.xpre.xmc9.nsg13_hv_nmos[vds]  - @n.xdut.xpre.xmc9.nsg13_hv_nmos[vdss]
  let margin[3]  = @n.xdut.xpre.xmc11.nsg13_hv_nmos[vds] - @n.xdut.xpre.xmc11.nsg13_hv_nmos[vdss]
  let margin[4]  = @n.xdut.xpre.xmc12.nsg13_hv_nmos[vds] - @n.xdut.xpre.xmc12.nsg13_hv_nmos[vdss]
  let margin[5]  = @n.xdut.xbias.xmci.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmci.nsg13_hv_nmos[vdss]
  let margin[6]  = @n.xdut.xbias.xmc0.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmc0.nsg13_hv_nmos[vdss]
  let margin[7]  = @n.xdut.xbias.xmc1.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmc1.nsg13_hv_nmos[vdss]
  let margin[8]  = @n.xdut.xbias.xmc2.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmc2.nsg13_hv_nmos[vdss]
  let margin[9]  = @n.xdut.xbias.xmc3.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmc3.nsg13_hv_nmos[vdss]
  let margin[10] = @n.xdut.xbias.xmc4.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmc4.nsg13_hv_nmos[vdss]
  let margin[11] = @n.xdut.xpre.xmcb.nsg13_hv_nmos[vds]  - @n.xdut.xpre.xmcb.nsg13_hv_nmos[vdss]
  let margin[12] = @n.xdut.xpre.xmct.nsg13_hv_nmos[vds]  - @n.xdut.xpre.xmct.nsg13_hv_nmos[vdss]
  let margin[13] = @n.xdut.xbias.xmio.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmio.nsg13_hv_nmos[vdss]
  * ngspice reads $unit.nsg13_hv_pmos as one variable name, so the outputs are listed
  let margin[14] = @n.xdut.xbias.xmpo0.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo0.nsg13_hv_pmos[vdss]
  let margin[15] = @n.xdut.xbias.xmpo1.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo1.nsg13_hv_pmos[vdss]
  let margin[16] = @n.xdut.xbias.xmpo2.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo2.nsg13_hv_pmos[vdss]
  let margin[17] = @n.xdut.xbias.xmpo3.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo3.nsg13_hv_pmos[vdss]
  let margin[18] = @n.xdut.xbias.xmpo4.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo4.nsg13_hv_pmos[vdss]
  let margin[19] = @n.xdut.xbias.xmpo5.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo5.nsg13_hv_pmos[vdss]
  let margin[20] = @n.xdut.xbias.xmpo6.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo6.nsg13_hv_pmos[vdss]
  let margin[21] = @n.xdut.xbias.xmpo7.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo7.nsg13_hv_pmos[vdss]
  let margin[22] = @n.xdut.xbias.xmpo8.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo8.nsg13_hv_pmos[vdss]
  let margin[23] = @n.xdut.xbias.xmpo9.nsg13_hv_pmos[vds]  - @n.xdut.xbias.xmpo9.nsg13_hv_pmos[vdss]
  let margin[24] = @n.xdut.xbias.xmpo10.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo10.nsg13_hv_pmos[vdss]
  let margin[25] = @n.xdut.xbias.xmpo11.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo11.nsg13_hv_pmos[vdss]
  let margin[26] = @n.xdut.xbias.xmpo12.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo12.nsg13_hv_pmos[vdss]
  let margin[27] = @n.xdut.xbias.xmpo13.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo13.nsg13_hv_pmos[vdss]
  let margin[28] = @n.xdut.xbias.xmpo14.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo14.nsg13_hv_pmos[vdss]
  let margin[29] = @n.xdut.xbias.xmpo15.nsg13_hv_pmos[vds] - @n.xdut.xbias.xmpo15.nsg13_hv_pmos[vdss]
  let cascode_margin_v = vecmin(margin)
  print sink_vce_op_v cascode_margin_v

  * ----------------------------------------------------------------------------
  * Outer-level pattern with the supply ripple
  * ----------------------------------------------------------------------------
  alterparam vin_ppd=$&vin_full
  reset
  tran 1p $&tend 0 1p

  * Q1 to Q4 at full swing
  let trace = v(xdut.xcore.xp) - v(xdut.xcore.e1)
  meas tran q1_low min trace from=$&tfrom to=$&tstop
  let trace = v(xdut.xcore.xn) - v(xdut.xcore.e2)
  meas tran q2_low min trace from=$&tfrom to=$&tstop
  let trace = v(outp) - v(xdut.xcore.xp)
  meas tran q3_low min trace from=$&tfrom to=$&tstop
  let trace = v(outn) - v(xdut.xcore.xn)
  meas tran q4_low min trace from=$&tfrom to=$&tstop
  let q1_vce_min_v = min(q1_low, q2_low)
  let q3_vce_min_v = min(q3_low, q4_low)

  * every sink through the pattern and the ripple trough
  let low = vector(49)
  let slot = 0
  foreach emitter es7a es7b
    let trace = v(xdut.xpre.e7s) - v(xdut.xpre.$emitter)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach emitter es8a es8b
    let trace = v(xdut.xpre.e8s) - v(xdut.xpre.$emitter)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach emitter es9a es9b es9c es9d es9e
    let trace = v(xdut.xpre.pts) - v(xdut.xpre.$emitter)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach emitter es11a es11b es11c
    let trace = v(xdut.xpre.gmps) - v(xdut.xpre.$emitter)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach emitter es12a es12b es12c
    let trace = v(xdut.xpre.gmns) - v(xdut.xpre.$emitter)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  let trace = v(xdut.xpre.cbs) - v(xdut.xpre.ecb)
  meas tran drop min trace from=$&tfrom to=$&tstop
  let low[slot] = drop
  let slot = slot + 1
  let trace = v(xdut.xpre.etc) - v(xdut.xpre.ete)
  meas tran drop min trace from=$&tfrom to=$&tstop
  let low[slot] = drop
  let slot = slot + 1
  let trace = v(xdut.xpre.ei) - v(xdut.xpre.eit)
  meas tran drop min trace from=$&tfrom to=$&tstop
  let low[slot] = drop
  let slot = slot + 1
  let trace = v(xdut.xbias.di) - v(xdut.xbias.ei)
  meas tran drop min trace from=$&tfrom to=$&tstop
  let low[slot] = drop
  let slot = slot + 1
  foreach bit 0 1 2 3
    let trace = v(xdut.xbias.d$bit) - v(xdut.xbias.es$bit)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach half a b
    let trace = v(xdut.xbias.d4) - v(xdut.xbias.es4$half)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trace = v(xdut.tail) - v(xdut.xbias.et$unit)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  foreach unit 0 1 2 3 4 5 6 7
    let trace = v(xdut.xbias.crc) - v(xdut.xbias.er$unit)
    meas tran drop min trace from=$&tfrom to=$&tstop
    let low[slot] = drop
    let slot = slot + 1
  end
  let sink_vce_min_v = vecmin(low)

  print sink_vce_min_v q1_vce_min_v q3_vce_min_v
end
.endc

.end
