KETLD differential input return loss
* ==============================================================================
* input_match.sp : S11 of the input pins against 100 ohm
* ==============================================================================

.param code=16
.include ../cells/ketld.spice
.include lane.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0 ac 1

.control
save v(inp) v(inn) i(vsig)

* input impedance from the pins and the source current
* The source current i(vsig) flows from SN to SP inside the source, so the
* current into INP is its negative.
ac lin 279 100e6 14e9
let zin      = (v(inp) - v(inn)) / (-i(vsig))
let s11      = (zin - 100) / (zin + 100)
let s11_band = db(s11)

* worst point of the band
let s11_db   = vecmax(s11_band)
let index    = 0
let worst    = 0
while index < length(s11_band)
  if s11_band[index] >= s11_db
    let worst = index
  end
  let index = index + 1
end
let s11_worst_ghz  = real(frequency[worst]) / 1e9
let zin_100mhz_ohm = real(zin[0])
print s11_db s11_worst_ghz zin_100mhz_ohm

* band edge
meas ac s11_14ghz_db find s11_band at=14e9
.endc

.end
