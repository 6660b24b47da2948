KETLD power-up reading case, bases between an emitter and a MOSFET
VCC    VCC    0      dc 3
IREF   VCC    REF    dc 0

* follower, base held through its own resistor
XQ1    VCC    IN     E1     0    npn13G2 Nx=1
XRIN   VCC    IN     0    rppd w=1u l=2u
XCE    E1     0      cap_cmim w=5u l=5u

* its emitter drives the next base and a MOSFET's drain
XM1    E1     G      S1     0    sg13_hv_nmos w=1u l=0.5u ng=1
XRS    S1     0      0    rppd w=1u l=2u
XRG    VCC    G      0    rppd w=1u l=2u
XQ2    C2     E1     E2     0    npn13G2 Nx=1
XRC    VCC    C2     0    rppd w=1u l=2u
XRE    E2     0      0    rppd w=1u l=2u

* a base fed by a current source alone
XQ3    C2     REF    E2     0    npn13G2 Nx=1

.end
