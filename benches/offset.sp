KETLD output offset and supply power with the input at rest
* ==============================================================================
* offset.sp : differential output with zero differential at the source
* ==============================================================================
* The offset_sigma row samples this bench, so the lane's mismatch reads as
* the spread of the output's mid-point. The run holds the operating point for
* 6 ns, a few of the HBTs' thermal time constants, and reads the last ns.

.param code=16
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      dc {vdd}
VSIG   SP     SN     dc 0

.control
save v(outp) v(outn) v(vcc) i(vcc)
tran 10p 6n
let out = v(outp) - v(outn)
meas tran out_v avg out from=5n to=6n
let supply = -v(vcc) * i(vcc)
meas tran supply_w avg supply from=5n to=6n
let offset_mv = out_v * 1e3
let power_mw = supply_w * 1e3
print offset_mv power_mw
.endc

.end
