* ==============================================================================
* ketld_pre.spice : input followers, pre-driver and level shift
* ==============================================================================

.subckt ketld_pre VCC VEE INP INN NB NCAS NCASF GMP GMN BDP BDN SENP SENN SW1 SW0

* ------------------------------------------------------------------------------
* Input terminations and followers
* ------------------------------------------------------------------------------
* 50 ohm to a filtered VCC, so the input common mode is VCC at DC but the
* supply ripple does not move the whole front end. No DC current flows in
* the terminations, only the followers' base current.
* rppd rather than rsil, because rsil's 3100 ppm/K and wider corners ran
* from 39 ohm to 67 ohm and set most of the lane's gain spread.
XRTP  TCM  INP  VEE  rppd w=10u l=1.65u
XRTN  TCM  INN  VEE  rppd w=10u l=1.65u
XRTF  VCC  TCM  VEE  rppd w=1u l=3.6u
XCTF  TCM  VEE  cap_cmim w=40u l=40u

XQ7A  VCC  INP  E7   VEE  npn13G2 Nx=1
XQ7B  VCC  INP  E7   VEE  npn13G2 Nx=1
XQ8A  VCC  INN  E8   VEE  npn13G2 Nx=1
XQ8B  VCC  INN  E8   VEE  npn13G2 Nx=1

* 2 mA sinks, two emitter-degenerated halves a side to average their mismatch.
* The hv cascodes keep the sinks' collectors still, so no supply ripple
* reaches the common base line through their base-collector capacitance.
XQS7A E7S  NB   ES7A VEE  npn13G2 Nx=5
XQS7B E7S  NB   ES7B VEE  npn13G2 Nx=5
XQS8A E8S  NB   ES8A VEE  npn13G2 Nx=5
XQS8B E8S  NB   ES8B VEE  npn13G2 Nx=5
XRS7A ES7A VEE  VEE  rppd w=10u l=1.65u
XRS7B ES7B VEE  VEE  rppd w=10u l=1.65u
XRS8A ES8A VEE  VEE  rppd w=10u l=1.65u
XRS8B ES8B VEE  VEE  rppd w=10u l=1.65u
XMC7  E7   NCAS E7S  VEE  sg13_hv_nmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XMC8  E8   NCAS E8S  VEE  sg13_hv_nmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* ------------------------------------------------------------------------------
* Pre-driver
* ------------------------------------------------------------------------------
* The collector of Q9 falls as INP rises, so it feeds the GMP side. Eight
* devices a side halve the emitter resistance that the HBT corner moves,
* which is a third of the degeneration.
XQ9A  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9B  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9C  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9D  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9E  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9F  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9G  C9   E7   S9   VEE  npn13G2 Nx=1
XQ9H  C9   E7   S9   VEE  npn13G2 Nx=1
XQ10A C10  E8   S10  VEE  npn13G2 Nx=1
XQ10B C10  E8   S10  VEE  npn13G2 Nx=1
XQ10C C10  E8   S10  VEE  npn13G2 Nx=1
XQ10D C10  E8   S10  VEE  npn13G2 Nx=1
XQ10E C10  E8   S10  VEE  npn13G2 Nx=1
XQ10F C10  E8   S10  VEE  npn13G2 Nx=1
XQ10G C10  E8   S10  VEE  npn13G2 Nx=1
XQ10H C10  E8   S10  VEE  npn13G2 Nx=1

* Cascodes from a line 0.2 V below VCC hold Q9 and Q10 near one VBE less
* 0.2 V whatever the collector drop, so that drop is free to set the tail's
* room. They also take the pre-driver's Miller capacitance off the inputs.
XQ13A PCN  NCB  C9   VEE  npn13G2 Nx=1
XQ13B PCN  NCB  C9   VEE  npn13G2 Nx=1
XQ13C PCN  NCB  C9   VEE  npn13G2 Nx=1
XQ13D PCN  NCB  C9   VEE  npn13G2 Nx=1
XQ14A PCP  NCB  C10  VEE  npn13G2 Nx=1
XQ14B PCP  NCB  C10  VEE  npn13G2 Nx=1
XQ14C PCP  NCB  C10  VEE  npn13G2 Nx=1
XQ14D PCP  NCB  C10  VEE  npn13G2 Nx=1

* cascode base line, one unit below VCC through 0.9 kohm
XRCB1 VCC  NCB  VEE  rppd w=2u l=6.9u
XRCB2 NCB  CBD  VEE  rppd w=1u l=27.9u
XCCB  NCB  VCC  cap_cmim w=20u l=20u
XMCB  CBD  NCAS CBS  VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XQCB  CBS  NB   ECB  VEE  npn13G2 Nx=1
XRECB ECB  VEE  VEE  rppd w=2u l=1.65u

* RE_P against R_P sets the gain, both rppd
XREP9  S9  PT   VEE  rppd w=5u l=0.61u
XREP10 S10 PT   VEE  rppd w=5u l=0.61u

* Swing setting. Each bit shunts the emitters through a split resistor with
* an hv nmos in the middle. The shunt carries signal current only, so no DC
* level moves with the setting. The steps are about 8 % of DC gain, and each
* switch's on resistance (150 ohm and 75 ohm) is a fifth of its bit. The
* capacitors hold each bit's time constant near the emitter peaking's, so
* the steps keep most of their size at 28 GBd.
XRS0A S9   SH0A VEE  rppd w=1.6u l=1.65u
XCS0A S9   SH0A cap_cmim w=4u l=4u
XMS0  SH0A SW0  SH0B VEE  sg13_hv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRS0B SH0B S10  VEE  rppd w=1.6u l=1.65u
XCS0B SH0B S10  cap_cmim w=4u l=4u
XRS1A S9   SH1A VEE  rppd w=3.2u l=1.65u
XCS1A S9   SH1A cap_cmim w=5.7u l=5.7u
XMS1  SH1A SW1  SH1B VEE  sg13_hv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XRS1B SH1B S10  VEE  rppd w=3.2u l=1.65u
XCS1B SH1B S10  cap_cmim w=5.7u l=5.7u

* 20 kohm pull-downs, so open pins give setting 0
XRPS1 SW1  VEE  VEE  rppd w=0.5u l=38.2u
XRPS0 SW0  VEE  VEE  rppd w=0.5u l=38.2u

* The lane's peaking sits here, where the modulation is about 15 %. A
* capacitor across RE would strip the transconductor's degeneration on
* the edges, where its current swings furthest. Sized with the output
* coils, which now carry most of the output pole, and with the setting's
* open switches, whose junctions reach the emitters through the shunts:
* 7 um holds the peaking at ff_cold near 0.5 dB.
XCP   S9   S10  cap_cmim w=7u l=7u

* 9 mA tail, cascoded. The offset loop's 1 mA makes up the loads' 10 mA.
XQS9A PTS  NB   ES9A VEE  npn13G2 Nx=9
XQS9B PTS  NB   ES9B VEE  npn13G2 Nx=9
XQS9C PTS  NB   ES9C VEE  npn13G2 Nx=9
XQS9D PTS  NB   ES9D VEE  npn13G2 Nx=9
XQS9E PTS  NB   ES9E VEE  npn13G2 Nx=9
XRS9A ES9A VEE  VEE  rppd w=18u l=1.65u
XRS9B ES9B VEE  VEE  rppd w=18u l=1.65u
XRS9C ES9C VEE  VEE  rppd w=18u l=1.65u
XRS9D ES9D VEE  VEE  rppd w=18u l=1.65u
XRS9E ES9E VEE  VEE  rppd w=18u l=1.65u
XMC9  PT   NCAS PTS  VEE  sg13_hv_nmos w=1000u l=0.5u ng=50 as=196p ad=190p ps=1060u pd=1019u

* 0.44 V drop, set for the tail's room at 2.85 V against Q1's VCE at the
* largest base drive. 3 % longer than before the offset loop, which gives
* back the gain that Q9 lost with its current.
XRP9  VCC  PCN  VEE  rppd w=5u l=1.49u
XRP10 VCC  PCP  VEE  rppd w=5u l=1.49u

* ------------------------------------------------------------------------------
* Level shift to the transconductor
* ------------------------------------------------------------------------------
XQ11A C11  PCN  GMP  VEE  npn13G2 Nx=1
XQ11B C11  PCN  GMP  VEE  npn13G2 Nx=1
XQ11C C11  PCN  GMP  VEE  npn13G2 Nx=1
XQ12A C12  PCP  GMN  VEE  npn13G2 Nx=1
XQ12B C12  PCP  GMN  VEE  npn13G2 Nx=1
XQ12C C12  PCP  GMN  VEE  npn13G2 Nx=1

* collector drop of 0.45 V holds Q11 and Q12 near 1.0 V
XRC11 VCC  C11  VEE  rppd w=5u l=2.62u
XRC12 VCC  C12  VEE  rppd w=5u l=2.62u

* Hold the collectors at their mean through the edges. Without these the
* collector rises to VCC as the follower's current dips on a falling edge,
* and Q11 and Q12 pass 1.5 V at the slow corners.
XCC11 C11  VEE  cap_cmim w=30u l=30u
XCC12 C12  VEE  cap_cmim w=30u l=30u

* 3 mA sinks, cascoded
XQS11A GMPS NB ES11A VEE npn13G2 Nx=5
XQS11B GMPS NB ES11B VEE npn13G2 Nx=5
XQS11C GMPS NB ES11C VEE npn13G2 Nx=5
XQS12A GMNS NB ES12A VEE npn13G2 Nx=5
XQS12B GMNS NB ES12B VEE npn13G2 Nx=5
XQS12C GMNS NB ES12C VEE npn13G2 Nx=5
XRS11A ES11A VEE VEE rppd w=10u l=1.65u
XRS11B ES11B VEE VEE rppd w=10u l=1.65u
XRS11C ES11C VEE VEE rppd w=10u l=1.65u
XRS12A ES12A VEE VEE rppd w=10u l=1.65u
XRS12B ES12B VEE VEE rppd w=10u l=1.65u
XRS12C ES12C VEE VEE rppd w=10u l=1.65u
* kept small, as their drains load the GM node, so they run at three
* times the other cascodes' density on a gate line of their own
XMC11 GMP  NCASF GMPS VEE  sg13_hv_nmos w=100u l=0.5u ng=8 as=22.75p ad=19p ps=128.6u pd=103u
XMC12 GMN  NCASF GMNS VEE  sg13_hv_nmos w=100u l=0.5u ng=8 as=22.75p ad=19p ps=128.6u pd=103u

* ------------------------------------------------------------------------------
* Attenuator to the base-drive pair
* ------------------------------------------------------------------------------
* floating divider, so BDP and BDN keep the collectors' common mode
XRAP  PCN  BDP  VEE  rppd w=2u l=1.27u
XRAN  PCP  BDN  VEE  rppd w=2u l=1.27u
XRSH  BDP  BDN  VEE  rppd w=4u l=1.27u

* ------------------------------------------------------------------------------
* Offset loop
* ------------------------------------------------------------------------------
* The lane's outputs are sensed through a 2 MHz filter, integrated on CI and
* fed back as a differential current into the cascodes' emitters, where it
* meets the pre-driver's own. The loop crosses unity at 0.17 MHz to
* 0.31 MHz, well under the PRBS13Q pattern's 3.4 MHz line spacing.
XRFP  SENP  FP   VEE  rppd w=1u l=77u
XRFN  SENN  FN   VEE  rppd w=1u l=77u
XCF   FP    FN   cap_cmim w=36u l=36u

* error amplifier, 2 uA a side, degenerated so that CI stays near 10 pF
XQAA  DA    FP   EA   VEE  npn13G2 Nx=1
XQAB  DA    FP   EA   VEE  npn13G2 Nx=1
XQBA  OA    FN   EB   VEE  npn13G2 Nx=1
XQBB  OA    FN   EB   VEE  npn13G2 Nx=1
XREA  EA    ET   VEE  rppd w=1u l=77u
XREB  EB    ET   VEE  rppd w=1u l=77u

* 4 uA tail, an npn13G2 at a fiftieth of a unit's density. Its cascode
* takes the volt that the sense common mode leaves above it at 3.15 V.
XQT   ETC   NB   ETE  VEE  npn13G2 Nx=1
XRT   ETE   VEE  VEE  rppd w=1u l=147u
XMCT  ET    NCAS ETC  VEE  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Long hv pmos mirror with a low VSG, so that DA sits above the sense
* common mode and QA and QB stay out of saturation.
XMPA  DA    DA   VCC  VCC  sg13_hv_pmos w=22u l=2u ng=2 as=5.72p ad=2.86p ps=26.6u pd=13.3u
XMPB  OA    DA   VCC  VCC  sg13_hv_pmos w=22u l=2u ng=2 as=5.72p ad=2.86p ps=26.6u pd=13.3u

* integrator, referred to VCC like the mirror
XCI   OA    VCC  cap_cmim w=80u l=80u

* Correction pair. A rising OA pulls on C10, so PCP falls and OUTN rises.
* MOS gates, because an HBT's base current on OA cut the integrator's gain
* to about ten. The 1 mA tail covers 250 mV at the output, five times the
* offset's sigma before the loop, and is taken from the pre-driver's tail,
* so the loads' drop stays as it was.
XMIA  C10   GA   EI   VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.38u
XMIB  C9    GB   EI   VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=4.4p ad=3.8p ps=24.4u pd=20.38u
XQIT  EI    NB   EIT  VEE  npn13G2 Nx=5
XRIT  EIT   VEE  VEE  rppd w=10u l=1.65u

* OA rides VCC on CI and DA only in part on the mirror's gates, so the
* gates are filtered to VEE at 4 MHz. Without this the supply ripple at
* 1 GHz reached the pair as a differential signal.
XRGA  OA    GA   VEE  rppd w=1u l=77u
XRGB  DA    GB   VEE  rppd w=1u l=77u
XCGA  GA    VEE  cap_cmim w=36u l=36u
XCGB  GB    VEE  cap_cmim w=36u l=36u

.ends ketld_pre
