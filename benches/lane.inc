* ==============================================================================
* lane.inc : KETLD lane with its bench neighbours
* ==============================================================================
* Needs the top cell, .param code and a differential source VSIG from SP to
* SN. The supply source VCC is the bench's own.

.include pins.inc

* ------------------------------------------------------------------------------
* Lane and modulator load
* ------------------------------------------------------------------------------
XDUT   VCC 0 INP INN OUTP OUTN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SW1 SW0 ketld
CMP    OUTP   0      {cmod}
CMN    OUTN   0      {cmod}
