KETLD output core AC response
* ==============================================================================
* core_ac.sp : core alone, from the transconductor bases to the outputs
* ==============================================================================

.param rdrive=25
.param itail=32m ibdtail=4.2m ib3=1.5m

VCC    VCC    0      {vdd}

* ------------------------------------------------------------------------------
* Drive, at the level-shift follower's level and impedance
* ------------------------------------------------------------------------------
VGP    DP     0      dc {vdd-1.47} ac 0.5
VGN    DN     0      dc {vdd-1.47} ac 0.5 180
RGP    DP     GMP    {rdrive}
RGN    DN     GMN    {rdrive}

* base-drive pair held at the attenuator's level
VBD    BD     0      {vdd-0.6}
RBP    BD     BDP    100
RBN    BD     BDN    100

* ------------------------------------------------------------------------------
* Tails at code 16 (21 DAC units in BDTAIL, 15 split between the doubler bases)
* ------------------------------------------------------------------------------
ITAIL  TAIL   0      {itail}
IBD    BDTAIL 0      {ibdtail}
IB3P   B3P    0      {ib3}
IB3N   B3N    0      {ib3}

* ------------------------------------------------------------------------------
* Core and modulator load
* ------------------------------------------------------------------------------
* LP and LN go straight to VCC, so the core is measured without its coils.
XDUT   VCC 0 GMP GMN BDP BDN TAIL BDTAIL B3P B3N OUTP OUTN VCC VCC ketld_core
CMP    OUTP   0      {cmod}
CMN    OUTN   0      {cmod}

* output node probe, off during the response
IPROBE 0      OUTP   dc 0 ac 0

.control
* response from the drive
ac dec 40 100e6 100e9
let gain    = db((v(outp) - v(outn)) / (v(dp) - v(dn)))
meas ac gain_db find gain at=1e8
let edge    = gain_db - 3
meas ac bw when gain=edge fall=last
let bw_ghz  = bw / 1e9
print bw_ghz

* whole output node, load included, from a unit current at 1 GHz
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1e9 1e9
let out_ff  = 1e15 * imag(1 / v(outp)) / (2 * pi * 1e9)
print out_ff
.endc

.end
