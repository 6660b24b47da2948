* ==============================================================================
* pam4_run.inc : supply and runs of the PAM4 pattern benches
* ==============================================================================
* Needs the top cell, lane.inc and pam4_pattern.inc.

VCC    VCC    0      dc {vdd} sin({vdd} {ripple/2} {fripple})

* 1 ns of settling, then 196 symbols
.csparam tstop={224*tsym}
.csparam tfrom={28*tsym}
.csparam tring={28*tsym + 6/fripple}
.csparam fripple={fripple}

.control
save v(outp) v(outn) v(vcc) i(vcc) v(xdut.tail) v(xdut.xbias.et0)
+ v(xdut.xcore.e1) v(xdut.xcore.e2)

* Code 16 is the nominal one. The ends of the range are run too, so the
* swing holds at whatever code the trim chooses.
foreach trim 16 0 31
  alterparam code=$trim
  reset
  tran 1p $&tstop 0 1p
  write pam4_$trim v(outp) v(outn)

  * supply power over the measured symbols
  let supply = -v(vcc) * i(vcc)
  meas tran supply_w avg supply from=$&tfrom to=$&tstop
  let power_mw = supply_w * 1e3

  * tail sink headroom, and the part of the tail current that follows the
  * ripple, read across the two RE and taken over whole ripple periods
  let tail_vce = v(xdut.tail) - v(xdut.xbias.et0)
  meas tran tail_vce_min_v min tail_vce from=$&tfrom to=$&tstop
  let tail = v(xdut.xcore.e1) + v(xdut.xcore.e2) - 2 * v(xdut.tail)
  let tail_sin = tail * sin(2 * pi * fripple * time)
  let tail_cos = tail * cos(2 * pi * fripple * time)
  meas tran tail_mean avg tail from=$&tfrom to=$&tring
  meas tran tail_in avg tail_sin from=$&tfrom to=$&tring
  meas tran tail_quad avg tail_cos from=$&tfrom to=$&tring
  let tail_dip_pct = 200 * sqrt(tail_in^2 + tail_quad^2) / tail_mean

  print power_mw tail_dip_pct
end
.endc

