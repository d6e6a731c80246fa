* ============================================================================
* goomho_core.spice    mirrors, steering switches and integrator
* ============================================================================
.subckt goomho_core ID VG VINT VH VL DP DN NB PB VDD VSS

XMIRROR ID ISRC ISNK NB PB VDD VSS goomho_mirror
XSTEER  ISRC ISNK VG VG VINT DP DN VDD VSS goomho_steer
XINTEG  VG VINT VINT VH VL NB PB VDD VSS goomho_integrator
.ends goomho_core
