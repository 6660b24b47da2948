KETLD power-up reading case, cut short
VCC    VCC    0      dc 3
XLANE  VCC    0      cell

.subckt cell VCC VEE
XQ1    VCC    B1     E1     VEE  npn13G2 Nx=1
XR1    B1
