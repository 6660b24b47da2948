KETLD reference loop step response and tail current
* ==============================================================================
* bias.sp : 10 % step on IREF, base lines and tail current
* ==============================================================================
* The blocks are placed here as cells/ketld.spice places them, with a 0 V
* source between the bias block's TAIL and the core's, so that the tail
* current is read as a current and still reads once either block is drawn.

.param code=16
.param step=0.1
.include pins.inc

VCC    VCC    0      {vdd}
VSIG   SP     SN     dc 0
ISTEP  VCC    IREF   PWL(0 0 1n 0 1.01n {step*iref})

* ------------------------------------------------------------------------------
* Lane and modulator load
* ------------------------------------------------------------------------------
XPRE   VCC 0 INP INN NB NCAS NCASF GMP GMN BDP BDN OUTP OUTN SW1 SW0 ketld_pre
XCORE  VCC 0 GMP GMN BDP BDN TAIL BDTAIL B3P B3N OUTP OUTN LP LN ketld_core
XBIAS  VCC 0 IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB NCAS NCASF TAILB BDTAIL B3P B3N ketld_bias
VTAIL  TAIL   TAILB  dc 0

XLP    VCC LP 0 ketld_coil
XLN    VCC LN 0 ketld_coil
CMP    OUTP   0      {cmod}
CMN    OUTN   0      {cmod}

* wire loads of the top cell
XWGMP  GMP    0    cparasitic c=8f
XWGMN  GMN    0    cparasitic c=8f
XWBDP  BDP    0    cparasitic c=8f
XWBDN  BDN    0    cparasitic c=8f
XWB3P  B3P    0    cparasitic c=6f
XWB3N  B3N    0    cparasitic c=6f
XWBDT  BDTAIL 0    cparasitic c=10f
XWTL   TAIL   0    cparasitic c=20f
XWOP   OUTP   0    cparasitic c=10f
XWON   OUTN   0    cparasitic c=10f
XWNB   NB     0    cparasitic c=40f
XWNC   NCAS   0    cparasitic c=30f
XWNCF  NCASF  0    cparasitic c=20f
XWSP   OUTP   0    cparasitic c=6f
XWSN   OUTN   0    cparasitic c=6f

.control
save v(nb) v(xbias.nbt) i(vtail)
tran 1p 10n

* ------------------------------------------------------------------------------
* Operating point before the step
* ------------------------------------------------------------------------------
meas tran tail_before avg i(vtail) from=0.5n to=1n
meas tran nbt_before  avg v(xbias.nbt) from=0.5n to=1n
meas tran nb_before   avg v(nb) from=0.5n to=1n
let tail_ma   = 1e3 * tail_before
let nbt_nb_mv = 1e3 * (nbt_before - nb_before)
print tail_ma nbt_nb_mv

* ------------------------------------------------------------------------------
* Step response of the base lines
* ------------------------------------------------------------------------------
meas tran nb_after  avg v(nb) from=9n to=10n
meas tran nb_peak   max v(nb) from=1n to=10n
meas tran nb_late   pp  v(nb) from=6n to=10n
meas tran nbt_after avg v(xbias.nbt) from=9n to=10n
meas tran nbt_peak  max v(xbias.nbt) from=1n to=10n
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
