* ============================================================================
* goomho_core.spice    mirrors, steering switches and integrator
* ============================================================================
.subckt goomho_core ID VG VINT VH VL DP DN NB PB VDD VSS

XMIRROR ID ISRC ISNK NB PB VDD VSS goomho_mirror
XSTEER  ISRC ISNK VG VG VINT DP DN VDD VSS goomho_steer
XINTEG  VG VINT VINT VH VL NB PB VDD VSS goomho_integrator

* estimated wire loads
* schematic only: the extracted core carries its own
CWID    ID   VSS 20f
CWSRC   ISRC VSS 3f
CWSNK   ISNK VSS 3f
CWVG    VG   VSS 5f
CWVINT  VINT VSS 10f
.ends goomho_core
