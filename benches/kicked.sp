KETLD kicked transient of the followers and the bias lines
* ==============================================================================
* kicked.sp : current kicks into follower outputs and bias lines
* ==============================================================================

.param code=16
.param kick=0 tkick=2n
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* A 20 ps triangle of 2 mA (20 fC) into one node a run. Current into a
* follower's emitter turns the follower off, the harder direction.
IKE7   0      xdut.xpre.e7    PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==1)} {tkick+20p} 0)
IKE8   0      xdut.xpre.e8    PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==2)} {tkick+20p} 0)
IKGP   0      xdut.gmp        PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==3)} {tkick+20p} 0)
IKGN   0      xdut.gmn        PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==4)} {tkick+20p} 0)
IKNB   0      xdut.nb         PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==5)} {tkick+20p} 0)
IKNBT  0      xdut.xbias.nbt  PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==6)} {tkick+20p} 0)
IKREF  0      iref            PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==7)} {tkick+20p} 0)
IKCR   0      xdut.xbias.cr   PWL(0 0 {tkick} 0 {tkick+10p} {2m*(kick==8)} {tkick+20p} 0)

.csparam tkick={tkick}
.csparam tstop={tkick+8n}
.csparam tfast={tkick+1n}
.csparam tslow={tkick+5n}

.control
save v(xdut.xpre.e7) v(xdut.xpre.e8) v(xdut.gmp) v(xdut.gmn) v(xdut.nb)
+ v(xdut.xbias.nbt) v(iref) v(xdut.xbias.cr)

set nodes  = ( xdut.xpre.e7 xdut.xpre.e8 xdut.gmp xdut.gmn xdut.nb xdut.xbias.nbt iref xdut.xbias.cr )
set labels = ( e7 e8 gmp gmn nb nbt iref cr )
let index = 0
foreach node $nodes
  let index = index + 1
  set label = $labels[$&index]
  alterparam kick = $&index
  reset
  tran 1p $&tstop 0 1p

  * deviation from the level before the kick
  meas tran level avg v($node) from=1n to=$&tkick
  let deviation = abs(v($node) - level)
  meas tran peak max deviation from=$&tkick to=$&tstop
  meas tran after_1ns max deviation from=$&tfast to=$&tstop
  meas tran after_5ns max deviation from=$&tslow to=$&tstop

  * residual as a share of the peak, 1 ns and 5 ns after the kick
  let {$label}_peak_mv = 1e3 * peak
  let {$label}_residual_1ns_pct = 100 * after_1ns / peak
  let {$label}_residual_5ns_pct = 100 * after_5ns / peak
  print {$label}_peak_mv {$label}_residual_1ns_pct {$label}_residual_5ns_pct
end
.endc

.end
