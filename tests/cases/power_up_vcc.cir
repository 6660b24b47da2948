KETLD power-up reading case, a base held to VCC and inputs from a floating source
VCC    VCC    0      PWL(0 0 200n 3)
VSIG   SP     SN     dc 0
RSP    SP     INP    50
RSN    SN     INN    50
XDUT   VCC    0      INP    INN    cell

.subckt cell VCC VEE INP INN
* output device, base to VCC through rsil
XQ1    OUT    B1     E1     VEE  npn13G2 Nx=1
XRB    VCC    B1     VEE  rsil w=1u l=2u
XRL    VCC    OUT    VEE  rppd w=1u l=2u
XRE    E1     VEE    VEE  rppd w=1u l=2u
XCL    OUT    VEE    cap_cmim w=10u l=10u

* input followers with no termination of their own
XQ2    VCC    INP    E2     VEE  npn13G2 Nx=1
XQ3    VCC    INN    E2     VEE  npn13G2 Nx=1
XRE2   E2     VEE    VEE  rppd w=1u l=2u
.ends cell

.end
