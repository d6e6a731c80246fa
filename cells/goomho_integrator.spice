* ============================================================================
* goomho_integrator.spice    Miller integrator with VCM divider and Cf
* ============================================================================
.subckt goomho_integrator VG VINT VCF VH VL NB PB VDD VSS

* feedback capacitor Cf
* two 22.2 um units, 0.999 pF each with the edge counted
XCF1  VG    VCF   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCF2  VG    VCF   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* VCM divider, upper half
* 1.2 MOhm a side keeps 0.17 uA off the window pins
XRH1  VH    RH1   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRH2  RH1   RH2   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRH3  RH2   RH3   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRH4  RH3   VCM   VSS   sky130_fd_pr__res_high_po W=0.35 L=320

* VCM divider, lower half
XRL1  VCM   RL1   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRL2  RL1   RL2   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRL3  RL2   RL3   VSS   sky130_fd_pr__res_high_po W=0.35 L=320
XRL4  RL3   VL    VSS   sky130_fd_pr__res_high_po W=0.35 L=320

* VCM bypass
* 1 pF against 0.6 MOhm, a 0.1 MHz corner
XCB   VCM   VSS   sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* first stage tail
* 0.9 uA; Cc dV/dt at 0.25 V/us is 12.5% of it
* nine separate units: one wide device runs 25% over, narrow-width Vth
XMT1  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9  TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* NMOS pair for the 0.9 V input; W/L = 16 holds it in weak inversion
XM1   D1    VG    TAIL  VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2   X     VCM   TAIL  VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
XM3   D1    D1    VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   X     D1    VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage driver
* four times the load at four times its current, so X sits at the diode voltage
XM6   VINT  X     VDD   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage sink
* 1.8 uA, eighteen units: above tail plus ramp current, so a
* first stage slewing through Cc cannot drag VINT the wrong way
XMS1  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9  VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS16 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS17 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS18 VINT  NB    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
* Rz near 2/gm6 moves the right-half-plane zero to the left
XRZ   X     NZ    VSS   sky130_fd_pr__res_high_po W=0.35 L=43
XCC   NZ    VINT  sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85
.ends goomho_integrator
