* ============================================================================
* goomho_bias.spice    master bias from the 100 nA reference
* ============================================================================
* Every copy inside the cell is cascoded, so NB and PB carry 100 nA
* whatever the supply: each lvt cascode holds the drain of its unit a fixed
* step from the unit's gate (about 0.15 V for the NMOS units, 0.7 V for the
* PMOS units), and the two diodes carry the same cascodes as the copies.
.subckt goomho_bias IBIAS NB PB VDD VSS

* master diode
* 100 nA near moderate inversion, L = 2 um to match the tails; cascoded
* diode, both gates on IBIAS, so its unit sits at the copy's drain voltage
XMC0  IBIAS IBIAS C0    VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN0  C0    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS line
* one NMOS unit copies the reference into the diode that sets PB
* lvt cascode W = 4 um: 0.15 V across the unit at every corner
XMC1  PB    IBIAS C1    VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1  C1    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascoded diode, both gates on PB
XMQ1  PB    PB    Q1    VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  Q1    PB    VDD   VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS line
* NB is rebuilt from PB so that the pin's 1 pF and 1 GOhm stay off the tails
XMQ2  NB    PB    Q2    VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2  Q2    PB    VDD   VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2  NB    NB    VSS   VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends goomho_bias
