* ==============================================================================
* pins.inc : source, reference current and static pins of the lane
* ==============================================================================
* Needs .param code and a differential source VSIG from SP to SN. The supply
* source VCC is the bench's own.

* ------------------------------------------------------------------------------
* Source, 50 ohm a side
* ------------------------------------------------------------------------------
RSP    SP     INP    50
RSN    SNO    INN    50

* Source offset in series, zero here. A bench that sets vos_in again after
* this file offsets the source by that EMF, since ngspice keeps the last value.
.param vos_in=0
VOS    SN     SNO    dc {vos_in}

* ------------------------------------------------------------------------------
* Reference current, trim and setting pins
* ------------------------------------------------------------------------------
IREF   VCC    IREF   {iref}

VTR4   TR4    0      {vdd*floor(code/16)}
VTR3   TR3    0      {vdd*(floor(code/8)-2*floor(code/16))}
VTR2   TR2    0      {vdd*(floor(code/4)-2*floor(code/8))}
VTR1   TR1    0      {vdd*(floor(code/2)-2*floor(code/4))}
VTR0   TR0    0      {vdd*(code-2*floor(code/2))}
RTR4   TR4    TRIM4  1k
RTR3   TR3    TRIM3  1k
RTR2   TR2    TRIM2  1k
RTR1   TR1    TRIM1  1k
RTR0   TR0    TRIM0  1k

* Swing setting pins, setting 0 unless a bench sets it again after this file
.param setting=0
VSW1   SWD1   0      {vdd*floor(setting/2)}
VSW0   SWD0   0      {vdd*(setting-2*floor(setting/2))}
RSW1   SWD1   SW1    1k
RSW0   SWD0   SW0    1k
