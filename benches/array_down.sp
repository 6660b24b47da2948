KETLD array with one lane powered down
* ==============================================================================
* array_down.sp : lane 2 without IREF beside three running lanes
* ==============================================================================

.param code=16
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include ../cells/ketld_array.spice
.include array.inc
.include array_pattern.inc

VCC    VCC    0      dc {vdd} sin({vdd} {ripple/2} {fripple})
VSIG2  SP_2   SN_2   dc 0

* 1 ns of settling, then two ripple periods, so that the ripple's current
* into the lane's capacitances averages out
.csparam tfrom={28*tsym}
.csparam tstop={28*tsym + 2/fripple}
.csparam coil_q={coil_q}

* KLU halves the time of this transient and agrees with the default solver
* to seven digits here. It is slower in the AC benches, so it is set per deck.
.option klu

.control
alterparam ketld_coil q=$&coil_q
reset
alter iref2 dc = 0

save v(outp_2) v(outn_2) v(outp_3) v(outn_3) @r.xarray.xsc2.r1[i]
tran 1p $&tstop 0 1p

* supply current of the lane that is down, through its strap
meas tran down_a avg @r.xarray.xsc2.r1[i] from=$&tfrom to=$&tstop
let down_current_ma = down_a * 1e3

* its differential output
let vout = v(outp_2) - v(outn_2)
meas tran vout_max max vout from=$&tfrom to=$&tstop
meas tran vout_min min vout from=$&tfrom to=$&tstop
let down_vpp_mv = (vout_max - vout_min) * 1e3

* a running neighbour, to show that the aggressors run
let vnext = v(outp_3) - v(outn_3)
meas tran next_max max vnext from=$&tfrom to=$&tstop
meas tran next_min min vnext from=$&tfrom to=$&tstop
let running_vpp_v = next_max - next_min
print down_current_ma down_vpp_mv running_vpp_v
.endc

.end
