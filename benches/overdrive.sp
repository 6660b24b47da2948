KETLD recovery from a doubled input swing
* ==============================================================================
* overdrive.sp : outer-level pattern at twice the swing, then nominal
* ==============================================================================

.param code=16 overdrive=2
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      dc {vdd} sin({vdd} {ripple/2} {fripple})

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* The outer-level pattern of outer_pattern.inc three times over. The first
* 44 symbols swing overdrive*vin_ppd, the rest vin_ppd. The first two rest at
* zero differential, as in every pattern, for the offset loop.
VSIG   SP     SN     PWL(
+ {0} {0}  {2*tsym-tramp/2} {0}  {2*tsym+tramp/2} {-overdrive*vin_ppd}  {3*tsym-tramp/2} {-overdrive*vin_ppd}
+ {3*tsym+tramp/2} {overdrive*vin_ppd}  {4*tsym-tramp/2} {overdrive*vin_ppd}  {4*tsym+tramp/2} {-overdrive*vin_ppd}
+ {5*tsym-tramp/2} {-overdrive*vin_ppd}  {5*tsym+tramp/2} {overdrive*vin_ppd}  {6*tsym-tramp/2} {overdrive*vin_ppd}
+ {6*tsym+tramp/2} {-overdrive*vin_ppd}  {7*tsym-tramp/2} {-overdrive*vin_ppd}  {7*tsym+tramp/2} {overdrive*vin_ppd}
+ {8*tsym-tramp/2} {overdrive*vin_ppd}  {8*tsym+tramp/2} {-overdrive*vin_ppd}  {10*tsym-tramp/2} {-overdrive*vin_ppd}
+ {10*tsym+tramp/2} {overdrive*vin_ppd}  {12*tsym-tramp/2} {overdrive*vin_ppd}  {12*tsym+tramp/2} {-overdrive*vin_ppd}
+ {14*tsym-tramp/2} {-overdrive*vin_ppd}  {14*tsym+tramp/2} {overdrive*vin_ppd}  {16*tsym-tramp/2} {overdrive*vin_ppd}
+ {16*tsym+tramp/2} {-overdrive*vin_ppd}  {18*tsym-tramp/2} {-overdrive*vin_ppd}  {18*tsym+tramp/2} {overdrive*vin_ppd}
+ {20*tsym-tramp/2} {overdrive*vin_ppd}  {20*tsym+tramp/2} {-overdrive*vin_ppd}  {24*tsym-tramp/2} {-overdrive*vin_ppd}
+ {24*tsym+tramp/2} {overdrive*vin_ppd}  {28*tsym-tramp/2} {overdrive*vin_ppd}  {28*tsym+tramp/2} {-overdrive*vin_ppd}
+ {32*tsym-tramp/2} {-overdrive*vin_ppd}  {32*tsym+tramp/2} {overdrive*vin_ppd}  {36*tsym-tramp/2} {overdrive*vin_ppd}
+ {36*tsym+tramp/2} {-overdrive*vin_ppd}  {37*tsym-tramp/2} {-overdrive*vin_ppd}  {37*tsym+tramp/2} {overdrive*vin_ppd}
+ {39*tsym-tramp/2} {overdrive*vin_ppd}  {39*tsym+tramp/2} {-overdrive*vin_ppd}  {42*tsym-tramp/2} {-overdrive*vin_ppd}
+ {42*tsym+tramp/2} {overdrive*vin_ppd}  {43*tsym-tramp/2} {overdrive*vin_ppd}  {43*tsym+tramp/2} {-overdrive*vin_ppd}
+ {44*tsym-tramp/2} {-overdrive*vin_ppd}  {44*tsym+tramp/2} {-vin_ppd}  {45*tsym-tramp/2} {-vin_ppd}
+ {45*tsym+tramp/2} {vin_ppd}  {46*tsym-tramp/2} {vin_ppd}  {46*tsym+tramp/2} {-vin_ppd}
+ {47*tsym-tramp/2} {-vin_ppd}  {47*tsym+tramp/2} {vin_ppd}  {48*tsym-tramp/2} {vin_ppd}
+ {48*tsym+tramp/2} {-vin_ppd}  {49*tsym-tramp/2} {-vin_ppd}  {49*tsym+tramp/2} {vin_ppd}
+ {50*tsym-tramp/2} {vin_ppd}  {50*tsym+tramp/2} {-vin_ppd}  {51*tsym-tramp/2} {-vin_ppd}
+ {51*tsym+tramp/2} {vin_ppd}  {52*tsym-tramp/2} {vin_ppd}  {52*tsym+tramp/2} {-vin_ppd}
+ {54*tsym-tramp/2} {-vin_ppd}  {54*tsym+tramp/2} {vin_ppd}  {56*tsym-tramp/2} {vin_ppd}
+ {56*tsym+tramp/2} {-vin_ppd}  {58*tsym-tramp/2} {-vin_ppd}  {58*tsym+tramp/2} {vin_ppd}
+ {60*tsym-tramp/2} {vin_ppd}  {60*tsym+tramp/2} {-vin_ppd}  {62*tsym-tramp/2} {-vin_ppd}
+ {62*tsym+tramp/2} {vin_ppd}  {64*tsym-tramp/2} {vin_ppd}  {64*tsym+tramp/2} {-vin_ppd}
+ {68*tsym-tramp/2} {-vin_ppd}  {68*tsym+tramp/2} {vin_ppd}  {72*tsym-tramp/2} {vin_ppd}
+ {72*tsym+tramp/2} {-vin_ppd}  {76*tsym-tramp/2} {-vin_ppd}  {76*tsym+tramp/2} {vin_ppd}
+ {80*tsym-tramp/2} {vin_ppd}  {80*tsym+tramp/2} {-vin_ppd}  {81*tsym-tramp/2} {-vin_ppd}
+ {81*tsym+tramp/2} {vin_ppd}  {83*tsym-tramp/2} {vin_ppd}  {83*tsym+tramp/2} {-vin_ppd}
+ {86*tsym-tramp/2} {-vin_ppd}  {86*tsym+tramp/2} {vin_ppd}  {87*tsym-tramp/2} {vin_ppd}
+ {87*tsym+tramp/2} {-vin_ppd}  {89*tsym-tramp/2} {-vin_ppd}  {89*tsym+tramp/2} {vin_ppd}
+ {90*tsym-tramp/2} {vin_ppd}  {90*tsym+tramp/2} {-vin_ppd}  {91*tsym-tramp/2} {-vin_ppd}
+ {91*tsym+tramp/2} {vin_ppd}  {92*tsym-tramp/2} {vin_ppd}  {92*tsym+tramp/2} {-vin_ppd}
+ {93*tsym-tramp/2} {-vin_ppd}  {93*tsym+tramp/2} {vin_ppd}  {94*tsym-tramp/2} {vin_ppd}
+ {94*tsym+tramp/2} {-vin_ppd}  {95*tsym-tramp/2} {-vin_ppd}  {95*tsym+tramp/2} {vin_ppd}
+ {96*tsym-tramp/2} {vin_ppd}  {96*tsym+tramp/2} {-vin_ppd}  {98*tsym-tramp/2} {-vin_ppd}
+ {98*tsym+tramp/2} {vin_ppd}  {100*tsym-tramp/2} {vin_ppd}  {100*tsym+tramp/2} {-vin_ppd}
+ {102*tsym-tramp/2} {-vin_ppd}  {102*tsym+tramp/2} {vin_ppd}  {104*tsym-tramp/2} {vin_ppd}
+ {104*tsym+tramp/2} {-vin_ppd}  {106*tsym-tramp/2} {-vin_ppd}  {106*tsym+tramp/2} {vin_ppd}
+ {108*tsym-tramp/2} {vin_ppd}  {108*tsym+tramp/2} {-vin_ppd}  {112*tsym-tramp/2} {-vin_ppd}
+ {112*tsym+tramp/2} {vin_ppd}  {116*tsym-tramp/2} {vin_ppd}  {116*tsym+tramp/2} {-vin_ppd}
+ {120*tsym-tramp/2} {-vin_ppd}  {120*tsym+tramp/2} {vin_ppd}  {124*tsym-tramp/2} {vin_ppd}
+ {124*tsym+tramp/2} {-vin_ppd}  {125*tsym-tramp/2} {-vin_ppd}  {125*tsym+tramp/2} {vin_ppd}
+ {127*tsym-tramp/2} {vin_ppd}  {127*tsym+tramp/2} {-vin_ppd}  {130*tsym-tramp/2} {-vin_ppd}
+ {130*tsym+tramp/2} {vin_ppd}  {131*tsym-tramp/2} {vin_ppd}  {131*tsym+tramp/2} {-vin_ppd}
+ {132*tsym} {-vin_ppd}
+ )

* Overdrive ends at 44 symbols and the comparison starts 1 ns later. The run
* goes 10 ps past the pattern's end, as the vce bench does.
.csparam tstop={132*tsym}
.csparam tend={132*tsym+10p}
.csparam tfrom={4*tsym}
.csparam tover={44*tsym}
.csparam tcompare={44*tsym+1n}

.control
save v(outp) v(outn)

foreach trim 0 16 31
  alterparam code=$trim

  * ----------------------------------------------------------------------------
  * Nominal run, vin_ppd throughout
  * ----------------------------------------------------------------------------
  alterparam overdrive=1
  reset
  tran 1p $&tend 0 1p
  let vdiff = v(outp) - v(outn)
  meas tran outer_ppd pp vdiff from=$&tcompare to=$&tstop
  set swing = $&outer_ppd
  linearize v(outp) v(outn)
  set nominal = $curplot
  let vdiff = v(outp) - v(outn)

  * ----------------------------------------------------------------------------
  * Overdriven run
  * ----------------------------------------------------------------------------
  alterparam overdrive=2
  reset
  tran 1p $&tend 0 1p
  let vdiff = v(outp) - v(outn)
  meas tran overdrive_ppd pp vdiff from=$&tfrom to=$&tover
  linearize v(outp) v(outn)

  * Both runs are linearized to the same 1 ps grid, so that their outputs
  * can be subtracted point by point.
  let outer_ppd = $swing
  let error = abs(v(outp) - v(outn) - {$nominal}.vdiff)
  let window = (time ge $&tcompare) * (time le $&tstop)
  let recovery_pct = 100 * vecmax(error * window) / outer_ppd

  * last point outside 1 % after the overdrive ends
  let outside = (time gt $&tover) * (time le $&tstop) * (error gt 0.01 * outer_ppd)
  let recovery_ns = 1e9 * vecmax((time - $&tover) * outside)
  print recovery_pct recovery_ns
end
.endc

.end
