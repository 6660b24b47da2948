* ==============================================================================
* blocks.inc : lane blocks placed with the tail read as a current
* ==============================================================================
* The blocks are placed as cells/ketld.spice places them, with a 0 V source
* between the bias block's TAIL and the core's, so that the tail current is
* read as a current and still reads once either block is drawn. Needs
* pins.inc and the bench's VCC.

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

* ------------------------------------------------------------------------------
* Wire loads of the top cell
* ------------------------------------------------------------------------------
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
