KETLD array differential AC response and crosstalk
* ==============================================================================
* array_ac.sp : one lane driven at a time, its response and its crosstalk
* ==============================================================================

.param code=16
.include ../cells/ketld.spice
.include ../cells/ketld_array.spice
.include array.inc

VCC    VCC    0      {vdd}
VSIG1  SP_1   SN_1   dc 0 ac 0
VSIG2  SP_2   SN_2   dc 0 ac 0
VSIG3  SP_3   SN_3   dc 0 ac 0
VSIG4  SP_4   SN_4   dc 0 ac 0

.csparam coil_q={coil_q}

.control
alterparam ketld_coil q=$&coil_q
reset

save v(inp_1) v(inn_1) v(outp_1) v(outn_1) v(inp_2) v(inn_2) v(outp_2) v(outn_2)
+ v(inp_3) v(inn_3) v(outp_3) v(outn_3) v(inp_4) v(inn_4) v(outp_4) v(outn_4)

foreach lane 1 2 3 4
  alter vsig1 acmag = 0
  alter vsig2 acmag = 0
  alter vsig3 acmag = 0
  alter vsig4 acmag = 0
  alter vsig$lane acmag = 1
  ac dec 40 100e6 60e9

  * lane 2 alone, for the recorded curves (make array_curves)
  if $lane = 2
    write array_ac.raw v(inp_1) v(inn_1) v(outp_1) v(outn_1) v(inp_2) v(inn_2) v(outp_2) v(outn_2)
    + v(inp_3) v(inn_3) v(outp_3) v(outn_3) v(inp_4) v(inn_4) v(outp_4) v(outn_4)
  end

  * driven lane, from its pins
  let vout = v(outp_$lane) - v(outn_$lane)
  let gain = db(vout / (v(inp_$lane) - v(inn_$lane)))
  meas ac gain_db find gain at=1e8
  meas ac peak_db max gain
  let edge = gain_db - 3
  meas ac bw when gain=edge fall=last
  let bw_ghz = bw / 1e9
  let peaking_db = peak_db - gain_db
  print bw_ghz peaking_db

  * every other lane's output over the driven lane's
  foreach victim 1 2 3 4
    let distance = abs($lane - $victim)
    let ratio = db((v(outp_$victim) - v(outn_$victim)) / vout)
    meas ac worst max ratio from=1e9 to=20e9
    if distance = 1
      let xtalk_adjacent_db = worst
      print xtalk_adjacent_db
    end
    if distance = 2
      let xtalk_next_db = worst
      print xtalk_next_db
    end
    if distance = 3
      let xtalk_far_db = worst
      print xtalk_far_db
    end
  end
end
.endc

.end
