* ==============================================================================
* ketld_core.spice : breakdown-voltage doubler output core
* ==============================================================================

.subckt ketld_core VCC VEE GMP GMN BDP BDN TAIL BDTAIL B3P B3N OUTP OUTN LP LN

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* Four Nx=5 devices a side keep the 25 mA peak at 1.25 mA per Nx.
* The kit draws one area factor for each instance, so four average it.
XQ1A  XP   GMP  E1   VEE  npn13G2 Nx=5
XQ1B  XP   GMP  E1   VEE  npn13G2 Nx=5
XQ1C  XP   GMP  E1   VEE  npn13G2 Nx=5
XQ1D  XP   GMP  E1   VEE  npn13G2 Nx=5
XQ2A  XN   GMN  E2   VEE  npn13G2 Nx=5
XQ2B  XN   GMN  E2   VEE  npn13G2 Nx=5
XQ2C  XN   GMN  E2   VEE  npn13G2 Nx=5
XQ2D  XN   GMN  E2   VEE  npn13G2 Nx=5

* RE of 10 ohm, rppd like the loads, so the gain is a ratio of like
* resistors. RE times the 16 mA tail is about six thermal voltages, which
* holds the current's RLM near 0.97 at 60 % modulation. Every resistor of
* the core is two parallel segments a side, which the layout interdigitates
* in ABBA order.
XRE1A E1   TAIL VEE  rppd w=21u l=1.35u
XRE1B E1   TAIL VEE  rppd w=21u l=1.35u
XRE2A E2   TAIL VEE  rppd w=21u l=1.35u
XRE2B E2   TAIL VEE  rppd w=21u l=1.35u

* ------------------------------------------------------------------------------
* Doubler
* ------------------------------------------------------------------------------
* Nx=8 rather than 10 trims the output node's capacitance
XQ3A  OUTP B3P  XP   VEE  npn13G2 Nx=8
XQ3B  OUTP B3P  XP   VEE  npn13G2 Nx=8
XQ4A  OUTN B3N  XN   VEE  npn13G2 Nx=8
XQ4B  OUTN B3N  XN   VEE  npn13G2 Nx=8

* 50 ohm terminations, rppd so that the gain is a ratio of like resistors.
* Their supply ends leave as LP and LN for the shunt-peaking coils.
XRLPA LP   OUTP VEE  rppd w=10u l=3.58u
XRLPB LP   OUTP VEE  rppd w=10u l=3.58u
XRLNA LN   OUTN VEE  rppd w=10u l=3.58u
XRLNB LN   OUTN VEE  rppd w=10u l=3.58u

* ------------------------------------------------------------------------------
* Base-drive pair
* ------------------------------------------------------------------------------
* four Nx=1 devices a side, an even count for the common centroid, carry
* 0.9 mA each at code 31, under IKF/2
XQ5A  B3P  BDP  E5   VEE  npn13G2 Nx=1
XQ5B  B3P  BDP  E5   VEE  npn13G2 Nx=1
XQ5C  B3P  BDP  E5   VEE  npn13G2 Nx=1
XQ5D  B3P  BDP  E5   VEE  npn13G2 Nx=1
XQ6A  B3N  BDN  E6   VEE  npn13G2 Nx=1
XQ6B  B3N  BDN  E6   VEE  npn13G2 Nx=1
XQ6C  B3N  BDN  E6   VEE  npn13G2 Nx=1
XQ6D  B3N  BDN  E6   VEE  npn13G2 Nx=1

* light degeneration, below re over most codes, so the gain follows the tail
XRD5A E5   BDTAIL VEE rsil w=5u l=5.9u
XRD5B E5   BDTAIL VEE rsil w=5u l=5.9u
XRD6A E6   BDTAIL VEE rsil w=5u l=5.9u
XRD6B E6   BDTAIL VEE rsil w=5u l=5.9u

* R_B of 194 ohm puts B3 at VCC - 0.70 V with 3.6 mA a side, 0.1 V above
* the output's DC level
XRBPA VCC  B3P  VEE  rppd w=2u l=2.72u
XRBPB VCC  B3P  VEE  rppd w=2u l=2.72u
XRBNA VCC  B3N  VEE  rppd w=2u l=2.72u
XRBNB VCC  B3N  VEE  rppd w=2u l=2.72u

.ends ketld_core
