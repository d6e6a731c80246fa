* ============================================================================
* goomho_bias.spice    master bias from the 100 nA reference
* ============================================================================
.subckt goomho_bias IBIAS NB PB VDD VSS

* master diode
* 100 nA near moderate inversion, L = 2 um to match the tails
XMN0  IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS line
* one NMOS unit copies the reference into the diode that sets PB
XMN1  PB    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1  PB    PB    VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS line
* NB is rebuilt from PB so that the pin's 1 pF and 1 GOhm stay off the tails
XMP2  NB    PB    VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2  NB    NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends goomho_bias
