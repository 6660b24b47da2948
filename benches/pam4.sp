KETLD 28 GBd PAM4 pattern through the lane
* ==============================================================================
* pam4.sp : PRBS13Q pattern with supply ripple, at codes 0, 16 and 31
* ==============================================================================

.param code=16
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include lane.inc
.include pam4_pattern.inc

.include pam4_run.inc

.end
