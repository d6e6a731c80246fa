* ============================================================================
* goomho_comparator.spice    two-stage continuous-time threshold comparator
* ============================================================================
* OUT is high when INP is above INN. The first stage has a diode-clamped
* mirror load, so its gain stays near 15 and OUT1 follows the input ramp
* instead of slewing from a rail. That keeps the loop delay almost free of
* the slope-dependent term that a high-gain first stage adds.
.subckt goomho_comparator INP INN OUT NB PB VDD VSS

* first stage tail
* eleven NMOS units, about 1.4 uA with the unit's narrow-width gain
XMT   TAIL  NB    VSS   VSS sky130_fd_pr__nfet_01v8     W=11  L=2   ad=3.19   as=3.19   pd=22.58 ps=22.58

* input pair
* nfet_01v8_lvt holds the tail near 160 mV with the inputs at 0.7 V, ss_cold
* 8 um^2 a device for matching, L = 2 um for a small drain overlap
XM1   D1    INP   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=2   ad=1.16   as=1.16   pd=8.58  ps=8.58
XM2   OUT1  INN   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=2   ad=1.16   as=1.16   pd=8.58  ps=8.58

* mirror load
* pfet_01v8_lvt leaves the input pair 0.5 V of drain room at 1.1 V, ss_cold
XM3   D1    D1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM4   OUT1  D1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58

* gain clamp
* one diode a side keeps the stage symmetric, so OUT1 balances at D1
XM3D  D1    D1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM4D  OUT1  OUT1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* second stage
* XM5 is a copy of XM4 and XM6 carries the same current at balance
XM5   OUT2  OUT1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM6   OUT2  NB    VSS   VSS sky130_fd_pr__nfet_01v8     W=6.5  L=2   ad=1.885  as=1.885  pd=13.58 ps=13.58

* output inverter
* threshold skewed high, because OUT2 falls from VDD when the input trips
XM7   OUT   OUT2  VSS   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM8   OUT   OUT2  VDD   VDD sky130_fd_pr__pfet_01v8     W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends goomho_comparator
