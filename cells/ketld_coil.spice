* ==============================================================================
* ketld_coil.spice : lumped shunt-peaking coil of an output load
* ==============================================================================
* The kit has no coil model for ngspice and the extraction gives no
* inductance, so the coil is this lumped model with stated values. Assumed
* geometry: one layer of TopMetal2, 1.5 turns, 5 um wide, about 48 um
* across, with its inner end taken out on TopMetal1. That is near 170 pH
* by the modified Wheeler formula, about 0.5 ohm at DC (11 mohm a square,
* 44 squares) and about 1 ohm at 14 GHz.

.subckt ketld_coil SUPPLY LOAD VEE l=170p q=10

* Series loss from the stated Q at 14 GHz (2 pi 14 GHz L / Q), below the
* geometry's own Q of about 14 to leave room for substrate loss. It is the
* coil's own loss, not a drawn resistor, and is held over temperature; the
* recorded runs at Q 5 and Q 20 bracket it.
LCOIL  SUPPLY MID    {l}
RCOIL  MID    LOAD   {8.796e10*l/q}

* About 7 fF of TopMetal2 over the substrate (3 aF/um2 on 1150 um2, fringe
* doubling it) and 1 fF of underpass, split between the ends
XCS    SUPPLY VEE    cparasitic c=4f
XCL    LOAD   VEE    cparasitic c=4f

.ends ketld_coil
