KETLD 28 GBd PAM4 pattern from an offset source
* ==============================================================================
* pam4_offset.sp : the pam4 bench with the source offset by vos at the pins
* ==============================================================================
* vos is the differential offset at the pins, given by the row that reads
* this bench. The source's EMF carries twice that across its 50 ohm halves
* and the lane's terminations.

.param code=16
.param tsym={1/baud} tramp={tedge/0.8}
.include ../cells/ketld.spice
.include lane.inc
.include pam4_pattern.inc
.param vos_in={2*vos}

.include pam4_run.inc

.end
