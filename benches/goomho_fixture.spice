* ============================================================================
* goomho_fixture.spice    macro with its bench sources and pin loads
* ============================================================================
.subckt goomho_fixture VSUP SENSE Q QN

* supply
RVDD    VSUP   VDD    10

* references through their source impedance
VREFS   REFS   0      0.5
RREF    REFS   VREF   1k
CREF    VREF   0      2p
VHS     HS     0      1.1
RVH     HS     VH     1k
CVH     VH     0      2p
VLS     LS     0      0.7
RVL     LS     VL     1k
CVL     VL     0      2p

* master bias
IBIAS   0      IBIAS  100n
RIBIAS  IBIAS  0      1G
CIBIAS  IBIAS  0      1p

XDUT    VDD 0 VREF VH VL IBIAS SENSE Q QN READY goomho

* pin loads
CQ      Q      0      20f
CQN     QN     0      20f
CREADY  READY  0      20f

* counter input on Q
XCP     QC     Q      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN     QC     Q      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* counter input on READY
XRP     RC     READY  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN     RC     READY  0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends goomho_fixture
