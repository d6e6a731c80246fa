* ============================================================================
* goomho_start.spice    start inside the window, source current on
* ============================================================================
* VINT and VG start at the common mode and the latch with Q low, so VINT
* falls toward VL from the first step and no run pays the lead-in from a rail.
.ic v(xfix.xdut.vint)=0.9 v(xfix.xdut.vg)=0.9
.ic v(xfix.xdut.xlatch.qni)=1.8 v(xfix.xdut.xlatch.qi)=0
