KETLD power-up reading case, a device with no reading
VCC    VCC    0      dc 3
XQ1    VCC    B1     0      0    npn13G2 Nx=1
XR1    B1     0      0    rppd w=1u l=2u
XD1    B1     0      dantenna w=1u l=1u

.end
