* ==============================================================================
* ketld_array.spice : four KETLD lanes on shared supply rails
* ==============================================================================

.subckt ketld_array
+ VCC_1 VEE_1 INP_1 INN_1 OUTP_1 OUTN_1 IREF_1 TRIM4_1 TRIM3_1 TRIM2_1 TRIM1_1 TRIM0_1 SW1_1 SW0_1
+ VCC_2 VEE_2 INP_2 INN_2 OUTP_2 OUTN_2 IREF_2 TRIM4_2 TRIM3_2 TRIM2_2 TRIM1_2 TRIM0_2 SW1_2 SW0_2
+ VCC_3 VEE_3 INP_3 INN_3 OUTP_3 OUTN_3 IREF_3 TRIM4_3 TRIM3_3 TRIM2_3 TRIM1_3 TRIM0_3 SW1_3 SW0_3
+ VCC_4 VEE_4 INP_4 INN_4 OUTP_4 OUTN_4 IREF_4 TRIM4_4 TRIM3_4 TRIM2_4 TRIM1_4 TRIM0_4 SW1_4 SW0_4

* ------------------------------------------------------------------------------
* Lanes
* ------------------------------------------------------------------------------
XLANE1 LVCC_1 LVEE_1 INP_1 INN_1 OUTP_1 OUTN_1 IREF_1 TRIM4_1 TRIM3_1 TRIM2_1 TRIM1_1 TRIM0_1 SW1_1 SW0_1 ketld
XLANE2 LVCC_2 LVEE_2 INP_2 INN_2 OUTP_2 OUTN_2 IREF_2 TRIM4_2 TRIM3_2 TRIM2_2 TRIM1_2 TRIM0_2 SW1_2 SW0_2 ketld
XLANE3 LVCC_3 LVEE_3 INP_3 INN_3 OUTP_3 OUTN_3 IREF_3 TRIM4_3 TRIM3_3 TRIM2_3 TRIM1_3 TRIM0_3 SW1_3 SW0_3 ketld
XLANE4 LVCC_4 LVEE_4 INP_4 INN_4 OUTP_4 OUTN_4 IREF_4 TRIM4_4 TRIM3_4 TRIM2_4 TRIM1_4 TRIM0_4 SW1_4 SW0_4 ketld

* ------------------------------------------------------------------------------
* Supply rails
* ------------------------------------------------------------------------------
* Each pad lands on the rail at its own lane. Between neighbours the rail is
* 250 um of TopMetal2, 27.5 um wide, 9.1 squares at 11 mohm.
XRC12  VCC_1  VCC_2   Rparasitic r=0.1
XRC23  VCC_2  VCC_3   Rparasitic r=0.1
XRC34  VCC_3  VCC_4   Rparasitic r=0.1
XRE12  VEE_1  VEE_2   Rparasitic r=0.1
XRE23  VEE_2  VEE_3   Rparasitic r=0.1
XRE34  VEE_3  VEE_4   Rparasitic r=0.1

* Straps from the rail into each lane, one square of TopMetal2. The
* decoupling sits on the rail side, so a strap carries its own lane's
* current alone and a bench reads it as @r.<strap path>.r1[i].
XSC1   VCC_1  LVCC_1  Rparasitic r=0.011
XSC2   VCC_2  LVCC_2  Rparasitic r=0.011
XSC3   VCC_3  LVCC_3  Rparasitic r=0.011
XSC4   VCC_4  LVCC_4  Rparasitic r=0.011
XSE1   LVEE_1 VEE_1   Rparasitic r=0.011
XSE2   LVEE_2 VEE_2   Rparasitic r=0.011
XSE3   LVEE_3 VEE_3   Rparasitic r=0.011
XSE4   LVEE_4 VEE_4   Rparasitic r=0.011

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* About 20 pF a lane in four MIM plates. The supply loop runs through both
* pads, about 1 nH, and would resonate with the plates near 1.1 GHz at a Q
* of about 35. The series rppd (7.6 to 8.9 ohm over the corners) damps it,
* so the ripple on the die stays below twice the package-side ripple at
* every frequency.
XCD1A  VCC_1  DD_1    cap_cmim w=58u l=58u
XCD1B  VCC_1  DD_1    cap_cmim w=58u l=58u
XCD1C  VCC_1  DD_1    cap_cmim w=58u l=58u
XCD1D  VCC_1  DD_1    cap_cmim w=58u l=58u
XRD1   DD_1   VEE_1   VEE_1  rppd w=40u l=1u

XCD2A  VCC_2  DD_2    cap_cmim w=58u l=58u
XCD2B  VCC_2  DD_2    cap_cmim w=58u l=58u
XCD2C  VCC_2  DD_2    cap_cmim w=58u l=58u
XCD2D  VCC_2  DD_2    cap_cmim w=58u l=58u
XRD2   DD_2   VEE_2   VEE_2  rppd w=40u l=1u

XCD3A  VCC_3  DD_3    cap_cmim w=58u l=58u
XCD3B  VCC_3  DD_3    cap_cmim w=58u l=58u
XCD3C  VCC_3  DD_3    cap_cmim w=58u l=58u
XCD3D  VCC_3  DD_3    cap_cmim w=58u l=58u
XRD3   DD_3   VEE_3   VEE_3  rppd w=40u l=1u

XCD4A  VCC_4  DD_4    cap_cmim w=58u l=58u
XCD4B  VCC_4  DD_4    cap_cmim w=58u l=58u
XCD4C  VCC_4  DD_4    cap_cmim w=58u l=58u
XCD4D  VCC_4  DD_4    cap_cmim w=58u l=58u
XRD4   DD_4   VEE_4   VEE_4  rppd w=40u l=1u

.ends ketld_array
