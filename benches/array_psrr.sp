KETLD array supply rejection from the package side
* ==============================================================================
* array_psrr.sp : 1 V AC on the package-side VCC, each lane's output
* ==============================================================================

.param code=16
.include ../cells/ketld.spice
.include ../cells/ketld_array.spice
.include array.inc

VCC    VCC    0      dc {vdd} ac 1
VSIG1  SP_1   SN_1   dc 0
VSIG2  SP_2   SN_2   dc 0
VSIG3  SP_3   SN_3   dc 0
VSIG4  SP_4   SN_4   dc 0

.csparam coil_q={coil_q}

* The first Newton pass of the operating point fails on the four lanes at
* every locked corner, and gmin stepping finds the point. The pass is
* skipped, which takes a third off the run, and the figures agree within
* 2e-6 dB.
.option noopiter

.control
alterparam ketld_coil q=$&coil_q
reset

save v(vcc) v(vcc_1) v(vee_1) v(outp_1) v(outn_1) v(vcc_2) v(vee_2) v(outp_2) v(outn_2)
+ v(vcc_3) v(vee_3) v(outp_3) v(outn_3) v(vcc_4) v(vee_4) v(outp_4) v(outn_4)
ac dec 40 100e6 10e9

foreach lane 1 2 3 4
  * differential output at 1 GHz over the package-side ripple
  let ripple = mag(v(outp_$lane) - v(outn_$lane)) / mag(v(vcc))
  meas ac ripple_1g find ripple at=1e9
  let psrr_db = -20 * log10(ripple_1g)

  * ripple between the lane's rails on the die, and the supply resonance
  let die = mag(v(vcc_$lane) - v(vee_$lane)) / mag(v(vcc))
  meas ac supply_peak max die
  meas ac resonance max_at die
  let resonance_ghz = resonance / 1e9
  print psrr_db supply_peak resonance_ghz
end
.endc

.end
