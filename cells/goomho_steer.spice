* ============================================================================
* goomho_steer.spice    source and sink switches with idle dump paths
* ============================================================================
.subckt goomho_steer ISRC ISNK VGP VGN VD DP DN VDD VSS

* switches into VG
* L = 1 um cuts off-state leakage and DIBL at 70 C; minimum W for charge
XMPS   VGP  GP   ISRC VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt: with its source near VG a standard NMOS is barely on at a low
* supply, so ISNK settled VDD - Vgs and its step at each turn, a charge
* from VG, moved with the supply; the lvt device sits in triode near VG
XMNS   VGN  GN   ISNK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump switches
* the idle current flows into VD, which stays within 0.2 V of VG, so both
* mirror units of the idle output stay saturated
XMPD   VD   GPB  ISRC VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drawn as one two-finger lvt device with XMNS
XMND   VD   GNB  ISNK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate drivers
* separate chains, so a bench can open both switches at once
XMPDP  GP   DP   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNDP  GP   DP   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPDN  GN   DN   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNDN  GN   DN   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPBP  GPB  GP   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNBP  GPB  GP   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPBN  GNB  GN   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNBN  GNB  GN   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends goomho_steer
