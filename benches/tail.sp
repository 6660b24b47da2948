KETLD tail current and base lines at rest
* ==============================================================================
* tail.sp : tail current, NBT against NB, input at rest
* ==============================================================================
* The tail_spread row samples this bench. The run holds the operating point
* for 2 ns and reads the last half.

.param code=16
.include pins.inc
.include blocks.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0

.control
save v(nb) v(xbias.nbt) i(vtail)
tran 10p 2n
meas tran tail_a avg i(vtail) from=1n to=2n
meas tran nbt_v  avg v(xbias.nbt) from=1n to=2n
meas tran nb_v   avg v(nb) from=1n to=2n
let tail_ma   = 1e3 * tail_a
let nbt_nb_mv = 1e3 * (nbt_v - nb_v)
print tail_ma nbt_nb_mv
.endc

.end
