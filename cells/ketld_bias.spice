* ==============================================================================
* ketld_bias.spice : reference mirror, tail sink and 5-bit trim DAC
* ==============================================================================

.subckt ketld_bias VCC VEE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB NCAS NCASF TAIL BDTAIL B3P B3N

* ------------------------------------------------------------------------------
* Pin and current multiplier
* ------------------------------------------------------------------------------
* IREF is pushed into the pin, so an nmos diode takes it, and the mirrors
* return it eight times to the reference, 1:2 in the nmos and 1:4 in the
* pmos. The pmos diode runs at 400 uA and the devices are short, to keep the
* multiplier's step settled in about 3 ns. Each instance draws its own
* length error of 3 nm, which is 0.5 % at 0.6 um, so the pmos diode and
* output are 8 and 16 instances.
XMIN   IREF   IREF   VEE    VEE  sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMIO   PG     IREF   VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMPD0  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD1  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD2  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD3  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD4  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD5  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD6  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPD7  PG     PG     VCC    VCC  sg13_hv_pmos w=15u l=0.6u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XMPO0  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO1  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO2  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO3  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO4  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO5  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO6  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO7  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO8  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO9  PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO10 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO11 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO12 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO13 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO14 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMPO15 PM     PG     VCC    VCC  sg13_hv_pmos w=30u l=0.6u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* In a lane powered up with IREF absent the pull-down holds CR at VEE,
* where the output alone would stand the whole supply. A series pmos with
* its gate at VEE stops conducting once PM falls to about a threshold, and
* shares the supply. In use it is a switch of about 0.13 V. Above 3.0 V on
* a hot die the output's leakage outruns the pull-down once IREF is
* removed from a running lane, and the helpers stay on.
XMPS   CR     VEE    PM     VCC  sg13_hv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u

* pull-downs that hold the pin and the helpers' base line with IREF absent
XRIP   IREF   VEE    VEE  rhigh w=0.5u l=110u
XRCP   CR     VEE    VEE  rhigh w=0.5u l=55u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Every sink in the lane is an npn13G2 at 0.2 mA per Nx with 50 mV across
* its emitter resistor, so the ratios are set by Nx and by like resistors.
* The reference is eight separate instances, because the kit draws one area
* factor for each instance whatever its Nx. It stands at a higher VCE than
* the sinks and runs warmer, which with equal resistors left the unit 2 %
* under the reference's current, so its emitter resistors are 5 % longer
* than a unit's to set the unit at 200 uA.
XQR0   CRC    NB     ER0    VEE  npn13G2 Nx=1
XQR1   CRC    NB     ER1    VEE  npn13G2 Nx=1
XQR2   CRC    NB     ER2    VEE  npn13G2 Nx=1
XQR3   CRC    NB     ER3    VEE  npn13G2 Nx=1
XQR4   CRC    NB     ER4    VEE  npn13G2 Nx=1
XQR5   CRC    NB     ER5    VEE  npn13G2 Nx=1
XQR6   CRC    NB     ER6    VEE  npn13G2 Nx=1
XQR7   CRC    NB     ER7    VEE  npn13G2 Nx=1
XRER0  ER0    VEE    VEE  rppd w=2u l=1.74u
XRER1  ER1    VEE    VEE  rppd w=2u l=1.74u
XRER2  ER2    VEE    VEE  rppd w=2u l=1.74u
XRER3  ER3    VEE    VEE  rppd w=2u l=1.74u
XRER4  ER4    VEE    VEE  rppd w=2u l=1.74u
XRER5  ER5    VEE    VEE  rppd w=2u l=1.74u
XRER6  ER6    VEE    VEE  rppd w=2u l=1.74u
XRER7  ER7    VEE    VEE  rppd w=2u l=1.74u

* 260 ohm drops 0.42 V, so the reference stands near 1.2 V rather than at
* the helpers' base line, two VBE up
XRCR   CR     CRC    VEE  rppd w=2u l=1.75u

* beta helpers for the front-end and DAC sinks, eight at 0.2 mA each
XQH0   CH     CR     NB     VEE  npn13G2 Nx=1
XQH1   CH     CR     NB     VEE  npn13G2 Nx=1
XQH2   CH     CR     NB     VEE  npn13G2 Nx=1
XQH3   CH     CR     NB     VEE  npn13G2 Nx=1
XQH4   CH     CR     NB     VEE  npn13G2 Nx=1
XQH5   CH     CR     NB     VEE  npn13G2 Nx=1
XQH6   CH     CR     NB     VEE  npn13G2 Nx=1
XQH7   CH     CR     NB     VEE  npn13G2 Nx=1

* The helper loop's dominant pole is at CR, where the reference's eight
* devices set the transconductance. 16 pF lets NB settle a step in about
* the multiplier's own time, where 32 pF left 14 % of it still moving from
* 5 ns to 9 ns after the step at tt.
* RNB and RNBT also hold the sinks' bases low when IREF is absent, so BVCES
* applies.
XRNB   NB     VEE    VEE  rppd w=2u l=4u
XCCR   CR     VEE    cap_cmim w=103u l=103u

* The helpers' collectors hang from VCC through an hv nmos whose gate is
* VCC. It drops a VGS in use, and holds off all but a threshold when IREF
* is absent, where an HBT alone would stand the whole supply.
XRCH   VCC    CHR    VEE  rppd w=2u l=1.5u
XMCH   CH     VCC    CHR    VEE  sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* The tail sink has a base line of its own, from sixteen 0.2 mA followers.
* Its collector rides the supply ripple with the core, and its
* base-collector capacitance would otherwise put that ripple on every other
* sink.
XQHT0  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT1  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT2  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT3  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT4  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT5  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT6  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT7  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT8  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT9  CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT10 CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT11 CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT12 CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT13 CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT14 CHT    CR     NBT    VEE  npn13G2 Nx=1
XQHT15 CHT    CR     NBT    VEE  npn13G2 Nx=1
XRNBT  NBT    VEE    VEE  rppd w=10u l=10.3u

* RNBT runs the tail's followers at the current density of the sinks'
* helpers, so NBT sits at NB and each tail device carries ten DAC units.
XRCHT  VCC    CHTR   VEE  rppd w=10u l=3.6u
XMCHT  CHT    VCC    CHTR   VEE  sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* 38 pF holds NBT through the supply ripple, which the followers alone pass.
XCNBT  NBT    VEE    cap_cmim w=160u l=160u

* ------------------------------------------------------------------------------
* Switch reference and cascode gate lines
* ------------------------------------------------------------------------------
* switch reference at 0.65 VCC, so a clear bit's cascode keeps its margin
XRDA   VCC    REF    VEE  rppd w=1u l=26.6u
XRDB   REF    VEE    VEE  rppd w=1u l=49.5u

* Each gate line is a diode-connected replica of its cascodes at their
* current density, on 3.8 kohm, so the sinks under them sit at the replica's
* 0.38 V drop over every corner instead of at a fixed share of VCC.
XRGA   VCC    NCAS   VEE  rppd w=1u l=58u
XMG    NCAS   NCAS   SG     VEE  sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRGB   SG     VEE    VEE  rppd w=1u l=14.6u
XCN    NCAS   VEE    cap_cmim w=40u l=40u

* the level-shift followers' cascodes, at 30 uA/um
XRGFA  VCC    NCASF  VEE  rppd w=1u l=41u
XMGF   NCASF  NCASF  SGF    VEE  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRGFB  SGF    VEE    VEE  rppd w=1u l=12.2u
XCNF   NCASF  VEE    cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Transconductor tail
* ------------------------------------------------------------------------------
* 32 mA down to 0.25 V of headroom. An npn keeps its output conductance and
* its collector capacitance low there, where an hv nmos sat at the edge of
* triode with picofarads on the node and let supply ripple through.
XQT0   TAIL   NBT     ET0    VEE  npn13G2 Nx=10
XQT1   TAIL   NBT     ET1    VEE  npn13G2 Nx=10
XQT2   TAIL   NBT     ET2    VEE  npn13G2 Nx=10
XQT3   TAIL   NBT     ET3    VEE  npn13G2 Nx=10
XQT4   TAIL   NBT     ET4    VEE  npn13G2 Nx=10
XQT5   TAIL   NBT     ET5    VEE  npn13G2 Nx=10
XQT6   TAIL   NBT     ET6    VEE  npn13G2 Nx=10
XQT7   TAIL   NBT     ET7    VEE  npn13G2 Nx=10
XQT8   TAIL   NBT     ET8    VEE  npn13G2 Nx=10
XQT9   TAIL   NBT     ET9    VEE  npn13G2 Nx=10
XQT10  TAIL   NBT     ET10   VEE  npn13G2 Nx=10
XQT11  TAIL   NBT     ET11   VEE  npn13G2 Nx=10
XQT12  TAIL   NBT     ET12   VEE  npn13G2 Nx=10
XQT13  TAIL   NBT     ET13   VEE  npn13G2 Nx=10
XQT14  TAIL   NBT     ET14   VEE  npn13G2 Nx=10
XQT15  TAIL   NBT     ET15   VEE  npn13G2 Nx=10
XRET0  ET0    VEE    VEE  rppd w=20u l=1.65u
XRET1  ET1    VEE    VEE  rppd w=20u l=1.65u
XRET2  ET2    VEE    VEE  rppd w=20u l=1.65u
XRET3  ET3    VEE    VEE  rppd w=20u l=1.65u
XRET4  ET4    VEE    VEE  rppd w=20u l=1.65u
XRET5  ET5    VEE    VEE  rppd w=20u l=1.65u
XRET6  ET6    VEE    VEE  rppd w=20u l=1.65u
XRET7  ET7    VEE    VEE  rppd w=20u l=1.65u
XRET8  ET8    VEE    VEE  rppd w=20u l=1.65u
XRET9  ET9    VEE    VEE  rppd w=20u l=1.65u
XRET10 ET10   VEE    VEE  rppd w=20u l=1.65u
XRET11 ET11   VEE    VEE  rppd w=20u l=1.65u
XRET12 ET12   VEE    VEE  rppd w=20u l=1.65u
XRET13 ET13   VEE    VEE  rppd w=20u l=1.65u
XRET14 ET14   VEE    VEE  rppd w=20u l=1.65u
XRET15 ET15   VEE    VEE  rppd w=20u l=1.65u

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* 20 kohm pull-downs, so an open pin reads 0
XRP4   TRIM4  VEE    VEE  rppd w=0.5u l=38.2u
XRP3   TRIM3  VEE    VEE  rppd w=0.5u l=38.2u
XRP2   TRIM2  VEE    VEE  rppd w=0.5u l=38.2u
XRP1   TRIM1  VEE    VEE  rppd w=0.5u l=38.2u
XRP0   TRIM0  VEE    VEE  rppd w=0.5u l=38.2u

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* Unit 200 uA. A set pin steers its bit into BDTAIL, a clear one splits it
* between B3P and B3N, so the current in R_B does not change with the code.
* The hv cascodes hold the sources' collectors still as the switches move.

* fixed base current I_0, 5 units
XQI0   DI     NB     EI     VEE  npn13G2 Nx=5
XREI   EI     VEE    VEE  rppd w=10u l=1.65u
XMCI   BDTAIL NCAS   DI     VEE  sg13_hv_nmos w=100u l=0.5u ng=8 as=22.75p ad=19p ps=128.6u pd=103u

* bit 0, 1 unit
XQS0   D0     NB     ES0    VEE  npn13G2 Nx=1
XRES0  ES0    VEE    VEE  rppd w=2u l=1.65u
XMC0   W0     NCAS   D0     VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMW0   BDTAIL TRIM0  W0     VEE  sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP0   B3P    REF    W0     VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN0   B3N    REF    W0     VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bit 1, 2 units
XQS1   D1     NB     ES1    VEE  npn13G2 Nx=2
XRES1  ES1    VEE    VEE  rppd w=4u l=1.65u
XMC1   W1     NCAS   D1     VEE  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMW1   BDTAIL TRIM1  W1     VEE  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMP1   B3P    REF    W1     VEE  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN1   B3N    REF    W1     VEE  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bit 2, 4 units
XQS2   D2     NB     ES2    VEE  npn13G2 Nx=4
XRES2  ES2    VEE    VEE  rppd w=8u l=1.65u
XMC2   W2     NCAS   D2     VEE  sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMW2   BDTAIL TRIM2  W2     VEE  sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2   B3P    REF    W2     VEE  sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2   B3N    REF    W2     VEE  sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* bit 3, 8 units
XQS3   D3     NB     ES3    VEE  npn13G2 Nx=8
XRES3  ES3    VEE    VEE  rppd w=16u l=1.65u
XMC3   W3     NCAS   D3     VEE  sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMW3   BDTAIL TRIM3  W3     VEE  sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMP3   B3P    REF    W3     VEE  sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMN3   B3N    REF    W3     VEE  sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* bit 4, 16 units
XQS4A  D4     NB     ES4A   VEE  npn13G2 Nx=8
XQS4B  D4     NB     ES4B   VEE  npn13G2 Nx=8
XRES4A ES4A   VEE    VEE  rppd w=16u l=1.65u
XRES4B ES4B   VEE    VEE  rppd w=16u l=1.65u
XMC4   W4     NCAS   D4     VEE  sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XMW4   BDTAIL TRIM4  W4     VEE  sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMP4   B3P    REF    W4     VEE  sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
XMN4   B3N    REF    W4     VEE  sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

.ends ketld_bias
