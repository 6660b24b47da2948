KETLD power-up reading case, bases held through resistors in series to VEE
VCC    VCC    0      dc 3
XLANE  VCC    0      cell

.subckt cell VCC VEE
* two rppd in series to VEE
XQ1    VCC    B1     E1     VEE  npn13G2 Nx=1
XR1A   B1     M1     VEE  rppd w=1u l=2u
XR1B   M1     VEE    VEE  rppd w=1u l=2u
XRE    E1     VEE    VEE  rppd w=1u l=2u

* extracted forms, a plain resistor pair and a floating-net tie
XQ2    VCC    B2     E1     VEE  npn13G2 Nx=1
R2A    B2     M2     2k
R2B    M2     VEE    r=1k
XQ3    VCC    B3     E1     VEE  npn13G2 Nx=1
Rfloat1 B3    0      1e15
XQ4    VCC    B4     E1     VEE  npn13G2 Nx=1
XRP4   B4     VEE    Rparasitic r=25
.ends cell

.end
