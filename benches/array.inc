* ==============================================================================
* array.inc : four-lane array with its package and bench neighbours
* ==============================================================================
* Needs the lane and array cells, .param code and a differential source
* VSIG1 to VSIG4 from SP_k to SN_k. The package-side supply source VCC,
* where the DSP's ripple enters, is the bench's own. Package ground is 0.

* ------------------------------------------------------------------------------
* Package, each pad 0.5 nH and 0.1 ohm
* ------------------------------------------------------------------------------
LPC1   VCC    PC_1   0.5n
LPC2   VCC    PC_2   0.5n
LPC3   VCC    PC_3   0.5n
LPC4   VCC    PC_4   0.5n
RPC1   PC_1   VCC_1  0.1
RPC2   PC_2   VCC_2  0.1
RPC3   PC_3   VCC_3  0.1
RPC4   PC_4   VCC_4  0.1

LPE1   0      PE_1   0.5n
LPE2   0      PE_2   0.5n
LPE3   0      PE_3   0.5n
LPE4   0      PE_4   0.5n
RPE1   PE_1   VEE_1  0.1
RPE2   PE_2   VEE_2  0.1
RPE3   PE_3   VEE_3  0.1
RPE4   PE_4   VEE_4  0.1

* ------------------------------------------------------------------------------
* Sources, 50 ohm a side
* ------------------------------------------------------------------------------
RSP1   SP_1   INP_1  50
RSN1   SN_1   INN_1  50
RSP2   SP_2   INP_2  50
RSN2   SN_2   INN_2  50
RSP3   SP_3   INP_3  50
RSN3   SN_3   INN_3  50
RSP4   SP_4   INP_4  50
RSN4   SN_4   INN_4  50

* ------------------------------------------------------------------------------
* Reference currents, trim and setting pins
* ------------------------------------------------------------------------------
IREF1  VCC    IREF_1 {iref}
IREF2  VCC    IREF_2 {iref}
IREF3  VCC    IREF_3 {iref}
IREF4  VCC    IREF_4 {iref}

VTR4   TR4    0      {vdd*floor(code/16)}
VTR3   TR3    0      {vdd*(floor(code/8)-2*floor(code/16))}
VTR2   TR2    0      {vdd*(floor(code/4)-2*floor(code/8))}
VTR1   TR1    0      {vdd*(floor(code/2)-2*floor(code/4))}
VTR0   TR0    0      {vdd*(code-2*floor(code/2))}
RTR4_1 TR4    TRIM4_1  1k
RTR3_1 TR3    TRIM3_1  1k
RTR2_1 TR2    TRIM2_1  1k
RTR1_1 TR1    TRIM1_1  1k
RTR0_1 TR0    TRIM0_1  1k
RTR4_2 TR4    TRIM4_2  1k
RTR3_2 TR3    TRIM3_2  1k
RTR2_2 TR2    TRIM2_2  1k
RTR1_2 TR1    TRIM1_2  1k
RTR0_2 TR0    TRIM0_2  1k
RTR4_3 TR4    TRIM4_3  1k
RTR3_3 TR3    TRIM3_3  1k
RTR2_3 TR2    TRIM2_3  1k
RTR1_3 TR1    TRIM1_3  1k
RTR0_3 TR0    TRIM0_3  1k
RTR4_4 TR4    TRIM4_4  1k
RTR3_4 TR3    TRIM3_4  1k
RTR2_4 TR2    TRIM2_4  1k
RTR1_4 TR1    TRIM1_4  1k
RTR0_4 TR0    TRIM0_4  1k

.param setting=0
VSW1   SWD1   0      {vdd*floor(setting/2)}
VSW0   SWD0   0      {vdd*(setting-2*floor(setting/2))}
RSW1_1 SWD1   SW1_1    1k
RSW0_1 SWD0   SW0_1    1k
RSW1_2 SWD1   SW1_2    1k
RSW0_2 SWD0   SW0_2    1k
RSW1_3 SWD1   SW1_3    1k
RSW0_3 SWD0   SW0_3    1k
RSW1_4 SWD1   SW1_4    1k
RSW0_4 SWD0   SW0_4    1k

* ------------------------------------------------------------------------------
* Array and modulator loads
* ------------------------------------------------------------------------------
XARRAY
+ VCC_1 VEE_1 INP_1 INN_1 OUTP_1 OUTN_1 IREF_1 TRIM4_1 TRIM3_1 TRIM2_1 TRIM1_1 TRIM0_1 SW1_1 SW0_1
+ VCC_2 VEE_2 INP_2 INN_2 OUTP_2 OUTN_2 IREF_2 TRIM4_2 TRIM3_2 TRIM2_2 TRIM1_2 TRIM0_2 SW1_2 SW0_2
+ VCC_3 VEE_3 INP_3 INN_3 OUTP_3 OUTN_3 IREF_3 TRIM4_3 TRIM3_3 TRIM2_3 TRIM1_3 TRIM0_3 SW1_3 SW0_3
+ VCC_4 VEE_4 INP_4 INN_4 OUTP_4 OUTN_4 IREF_4 TRIM4_4 TRIM3_4 TRIM2_4 TRIM1_4 TRIM0_4 SW1_4 SW0_4
+ ketld_array

CMP1   OUTP_1 0      {cmod}
CMN1   OUTN_1 0      {cmod}
CMP2   OUTP_2 0      {cmod}
CMN2   OUTN_2 0      {cmod}
CMP3   OUTP_3 0      {cmod}
CMN3   OUTN_3 0      {cmod}
CMP4   OUTP_4 0      {cmod}
CMN4   OUTN_4 0      {cmod}

* ------------------------------------------------------------------------------
* Coupling between the lanes' coils
* ------------------------------------------------------------------------------
* ngspice resolves a K element only at the top level of a deck (inside a
* subcircuit it reports coupling to a non-existent inductor), so the
* coupling is placed here and not in the array cell.
*
* The lanes repeat at 250 um and each coil is coupled to the same-side coil
* of the next lane at 0.005, and of the lane after it at 0.0006 (the same
* estimate falling as the cube of the distance). The P-to-N pairs between
* lanes are left out. They would cancel part of the differential coupling
* while a lane's two coils sit closer than about 85 um centre to centre.
KP12   L.XARRAY.XLANE1.XLP.LCOIL  L.XARRAY.XLANE2.XLP.LCOIL  0.005
KP23   L.XARRAY.XLANE2.XLP.LCOIL  L.XARRAY.XLANE3.XLP.LCOIL  0.005
KP34   L.XARRAY.XLANE3.XLP.LCOIL  L.XARRAY.XLANE4.XLP.LCOIL  0.005
KN12   L.XARRAY.XLANE1.XLN.LCOIL  L.XARRAY.XLANE2.XLN.LCOIL  0.005
KN23   L.XARRAY.XLANE2.XLN.LCOIL  L.XARRAY.XLANE3.XLN.LCOIL  0.005
KN34   L.XARRAY.XLANE3.XLN.LCOIL  L.XARRAY.XLANE4.XLN.LCOIL  0.005

KP13   L.XARRAY.XLANE1.XLP.LCOIL  L.XARRAY.XLANE3.XLP.LCOIL  0.0006
KP24   L.XARRAY.XLANE2.XLP.LCOIL  L.XARRAY.XLANE4.XLP.LCOIL  0.0006
KN13   L.XARRAY.XLANE1.XLN.LCOIL  L.XARRAY.XLANE3.XLN.LCOIL  0.0006
KN24   L.XARRAY.XLANE2.XLN.LCOIL  L.XARRAY.XLANE4.XLN.LCOIL  0.0006
