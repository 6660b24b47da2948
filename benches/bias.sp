KETLD reference loop step response
* ==============================================================================
* bias.sp : 10 % step on IREF, response of the base lines
* ==============================================================================

.param code=16
.param step=0.1
.include pins.inc
.include blocks.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0
ISTEP  VCC    IREF   PWL(0 0 1n 0 1.01n {step*iref})

.control
save v(nb) v(xbias.nbt)
tran 1p 10n

* ------------------------------------------------------------------------------
* Step response of the base lines
* ------------------------------------------------------------------------------
meas tran nb_before  avg v(nb) from=0.5n to=1n
meas tran nb_after   avg v(nb) from=9n to=10n
meas tran nb_peak    max v(nb) from=1n to=10n
meas tran nb_late    pp  v(nb) from=6n to=10n
meas tran nbt_before avg v(xbias.nbt) from=0.5n to=1n
meas tran nbt_after  avg v(xbias.nbt) from=9n to=10n
meas tran nbt_peak   max v(xbias.nbt) from=1n to=10n
let nb_step_mv = 1e3 * (nb_after - nb_before)
print nb_step_mv

* The 10 % step moves NB by 7 mV to 10 mV. Under 4 mV the step is missing,
* and the ratios are left unprinted so that the bias_step row fails.
if nb_step_mv ge 4
  let nb_overshoot_pct  = 100 * (nb_peak - nb_after) / (nb_after - nb_before)
  let nb_late_pct       = 100 * nb_late / (nb_after - nb_before)
  let nbt_overshoot_pct = 100 * (nbt_peak - nbt_after) / (nbt_after - nbt_before)
  print nb_overshoot_pct nb_late_pct nbt_overshoot_pct
else
  echo "no IREF step at NB: the overshoot is not printed"
end
.endc

.end
