* ==============================================================================
* ketld.spice : KETLD driver lane top cell
* ==============================================================================

.subckt ketld VCC VEE INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW1 SW0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XPRE   VCC VEE INP INN NB NCAS NCASF GMP GMN BDP BDN OUTP OUTN SW1 SW0 ketld_pre
XCORE  VCC VEE GMP GMN BDP BDN TAIL BDTAIL B3P B3N OUTP OUTN LP LN ketld_core
XBIAS  VCC VEE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB NCAS NCASF TAIL BDTAIL B3P B3N ketld_bias

* shunt-peaking coils from VCC to the output loads
XLP    VCC LP VEE ketld_coil
XLN    VCC LN VEE ketld_coil

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Routes between the blocks and to the pads. The core's own wiring comes
* from its extraction.
* pre-driver to core, about 60 um of Metal3 each
XWGMP  GMP    VEE  cparasitic c=8f
XWGMN  GMN    VEE  cparasitic c=8f
XWBDP  BDP    VEE  cparasitic c=8f
XWBDN  BDN    VEE  cparasitic c=8f

* DAC switches beside the core, about 40 um each
XWB3P  B3P    VEE  cparasitic c=6f
XWB3N  B3N    VEE  cparasitic c=6f
XWBDT  BDTAIL VEE  cparasitic c=10f

* common nodes and the output pads' stubs
XWTL   TAIL   VEE  cparasitic c=20f
XWOP   OUTP   VEE  cparasitic c=10f
XWON   OUTN   VEE  cparasitic c=10f
XWNB   NB     VEE  cparasitic c=40f
XWNC   NCAS   VEE  cparasitic c=30f
XWNCF  NCASF  VEE  cparasitic c=20f

* the offset loop's sense lines from the outputs back to the pre-driver,
* about 100 um of Metal2 at minimum width each
XWSP   OUTP   VEE  cparasitic c=6f
XWSN   OUTN   VEE  cparasitic c=6f

.ends ketld
