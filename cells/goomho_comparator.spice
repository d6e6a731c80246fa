* ============================================================================
* goomho_comparator.spice    three-stage continuous-time threshold comparator
* ============================================================================
* Ports: INP INN OUT NB PB VDD VSS. OUT is high when INP is above INN.
* Current: 2.1 uA at 1.8 V, 27 C with OUT low, 2.2 uA with OUT high.
* The first stage sets the offset: a large input pair, strong-inversion
* long loads whose gates sit on a common-mode node, and poly resistors to
* that node as the differential load, so no small device and no mirror pole
* lies in its signal path. The second stage turns the difference into one
* node, the third is a near copy of the second stage's mirror that switches at
* the second stage's balance, and two inverters square the edge.
.subckt goomho_comparator INP INN OUT NB PB VDD VSS

* first-stage tail
* thirteen NB units as separate instances, 1.3 uA
XTA1  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA2  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA3  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA4  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA5  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA6  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA7  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA8  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA9  TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA10 TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA11 TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA12 TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTA13 TAIL1 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

* input pair
* 24 um^2 a device for 1.0 mV of pair sigma; W/L = 6 keeps it in weak
* inversion, so the tail of comparator L keeps 117 mV at 0.7 V, ss_cold;
* L = 2 um: the drain share of the gate charge delays the pair by about
* 2 ns, and grows with the area
XM1   D1    INP   TAIL1 VSS sky130_fd_pr__nfet_01v8         W=12    L=2     ad=3.48   as=3.48   pd=24.58  ps=24.58
XM2   OUT1  INN   TAIL1 VSS sky130_fd_pr__nfet_01v8         W=12    L=2     ad=3.48   as=3.48   pd=24.58  ps=24.58

* current-source loads
* strong inversion, L = 8 um: gm a third of the pair's, so their 2.3 mV of
* threshold sigma adds about 0.8 mV; the gates sit on G, which carries no
* signal
XM3   D1    G     VDD   VDD sky130_fd_pr__pfet_01v8         W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM4   OUT1  G     VDD   VDD sky130_fd_pr__pfet_01v8         W=2     L=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

* differential load
* 0.42 MOhm a side to the tap CMT, first-stage gain near 6.5; no current
* flows in them at balance, so their mismatch moves only the gain; four
* segments a side, as drawn, spread the poly capacitance along the line
XRA1  D1    RA1   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRA2  RA1   RA2   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRA3  RA2   RA3   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRA4  RA3   CMT   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRB1  OUT1  RB1   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRB2  RB1   RB2   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRB3  RB2   RB3   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5
XRB4  RB3   CMT   VSS       sky130_fd_pr__res_high_po       W=0.35 L=112.5

* common-mode level shift
* G sits one pfet diode in weak inversion below CMT, the loads' own
* device type, so the outputs settle Vsg(load) - Vsg(shift), 0.36 V
* (ss_cold) to 0.44 V (ff_hot) below VDD, whatever the supply: the pair
* of comparator H at 1.1 V and the second-stage tail keep their headroom
* down to 1.45 V, and the loads stay saturated; body on its own source
XMS   G     G     CMT   CMT sky130_fd_pr__pfet_01v8         W=10    L=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
XTS1  G     NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

* second-stage tail
* seven NB units, 0.7 uA
XTB1  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB2  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB3  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB4  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB5  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB6  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XTB7  TAIL2 NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

* second-stage pair
* W = 1 um, L = 1 um: 6.4 mV of pair sigma, divided by the first-stage gain;
* a small gate keeps the first-stage outputs light
XM5   OUT2  OUT1  TAIL2 VSS sky130_fd_pr__nfet_01v8         W=1     L=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XM6   D2    D1    TAIL2 VSS sky130_fd_pr__nfet_01v8         W=1     L=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* second-stage mirror
* lvt for a small swing at OUT2; W/L = 1 keeps D2 0.37 V below VDD at
* ff_hot, so OUT2 has room above its balance
XM7   D2    D2    VDD   VDD sky130_fd_pr__pfet_01v8_lvt     W=1.5   L=1.5   ad=0.435  as=0.435  pd=3.58   ps=3.58
XM8   OUT2  D2    VDD   VDD sky130_fd_pr__pfet_01v8_lvt     W=1.5   L=1.5   ad=0.435  as=0.435  pd=3.58   ps=3.58

* third stage
* near copy of XM8 at a third of its current, so OUT3 rises as OUT2 passes
* D2; minimum width and short L keep OUT2 light, the narrow device trips
* at most 0.7 mV early (input-referred) at ff_hot
XM9   OUT3  OUT2  VDD   VDD sky130_fd_pr__pfet_01v8_lvt     W=0.42  L=0.75  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTC1  OUT3  NB    VSS   VSS sky130_fd_pr__nfet_01v8         W=1     L=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

* output buffer
* two minimum inverters square the edge for the latch input
XM10  OUT4  OUT3  VSS   VSS sky130_fd_pr__nfet_01v8         W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM11  OUT4  OUT3  VDD   VDD sky130_fd_pr__pfet_01v8         W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XM12  OUT   OUT4  VSS   VSS sky130_fd_pr__nfet_01v8         W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM13  OUT   OUT4  VDD   VDD sky130_fd_pr__pfet_01v8         W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
.ends goomho_comparator
