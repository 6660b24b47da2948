KETLD array supply power at rest
* ==============================================================================
* array_power.sp : quiescent supply power of four lanes
* ==============================================================================

.param code=16
.include ../cells/ketld.spice
.include ../cells/ketld_array.spice
.include array.inc

VCC    VCC    0      {vdd}
VSIG1  SP_1   SN_1   dc 0
VSIG2  SP_2   SN_2   dc 0
VSIG3  SP_3   SN_3   dc 0
VSIG4  SP_4   SN_4   dc 0

.csparam coil_q={coil_q}

.control
alterparam ketld_coil q=$&coil_q
reset

* A failed operating point silently becomes a transient one, so the power
* is read after 4 ns of transient and its drift over the last 2 ns is printed.
save v(vcc) i(vcc) @r.xarray.xsc1.r1[i] @r.xarray.xsc2.r1[i] @r.xarray.xsc3.r1[i] @r.xarray.xsc4.r1[i]
tran 10p 5n 0 10p

let supply = -v(vcc) * i(vcc)
meas tran early_w avg supply from=3n to=4n
meas tran supply_w avg supply from=4n to=5n
let power_mw = supply_w * 1e3
let power_drift_mw = (supply_w - early_w) * 1e3
print power_mw power_drift_mw

* each lane's current through its strap from the rail
meas tran lane1_a avg @r.xarray.xsc1.r1[i] from=4n to=5n
meas tran lane2_a avg @r.xarray.xsc2.r1[i] from=4n to=5n
meas tran lane3_a avg @r.xarray.xsc3.r1[i] from=4n to=5n
meas tran lane4_a avg @r.xarray.xsc4.r1[i] from=4n to=5n
let lane_ma = lane1_a * 1e3
print lane_ma
let lane_ma = lane2_a * 1e3
print lane_ma
let lane_ma = lane3_a * 1e3
print lane_ma
let lane_ma = lane4_a * 1e3
print lane_ma
.endc

.end
