* supply_good_refs: READY of the whole macro with the references early, ramping and late
* ============================================================================
* supply_good_refs.spice    release of READY against the reference timing
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* 1 ms supply ramp; late references start 200 us after it ends
.param t_ramp = 1m
.param t_late = {t_ramp + 0.2m}
.param t_stop = {t_late + 0.2m}
.csparam t_stop = {t_stop}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      pwl(0 0 {t_ramp} {vdd})

* one macro a case, each with its own supply resistor, references and bias;
* SENSE open (5 pF), so Q stays still and the run is short. The bias current
* of each case enters at IB and is copied into the pin by FIB.
.subckt refcase VSUP READY VRS VHS VLS IB
RVDD    VSUP   VDD    10
RREF    VRS    VREF   1k
CREF    VREF   0      2p
RVH     VHS    VH     1k
CVH     VH     0      2p
RVL     VLS    VL     1k
CVL     VL     0      2p
RIBIAS  IBIAS  0      1G
CIBIAS  IBIAS  0      1p
FIB     0      IBIAS  VIB    1
VIB     IB     0      0
CSENSOR SENSE  0      5p
XDUT    VDD 0 VREF VH VL IBIAS SENSE Q QN READY goomho
CQ      Q      0      20f
CQN     QN     0      20f
CREADY  READY  0      20f
XCP     QC     Q      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN     QC     Q      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP     RC     READY  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN     RC     READY  0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends refcase

* references present from the start
VREF1   VR1    0      0.5
VH1     VH1    0      1.1
VL1     VL1    0      0.7
IB1     0      IB1    100n
XPRESENT VSUP READY1 VR1 VH1 VL1 IB1 refcase

* references ramping with the supply
VREF2   VR2    0      pwl(0 0 {t_ramp} 0.5)
VH2     VH2    0      pwl(0 0 {t_ramp} 1.1)
VL2     VL2    0      pwl(0 0 {t_ramp} 0.7)
IB2     0      IB2    pwl(0 0 {t_ramp} 100n)
XRAMPING VSUP READY2 VR2 VH2 VL2 IB2 refcase

* references and bias arriving 200 us after the supply
VREF3   VR3    0      pwl(0 0 {t_late} 0 {t_late + 10u} 0.5)
VH3     VH3    0      pwl(0 0 {t_late} 0 {t_late + 10u} 1.1)
VL3     VL3    0      pwl(0 0 {t_late} 0 {t_late + 10u} 0.7)
IB3     0      IB3    pwl(0 0 {t_late} 0 {t_late + 10u} 100n)
XLATE   VSUP READY3 VR3 VH3 VL3 IB3 refcase

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xpresent.vdd) v(ready1) v(xramping.vdd) v(ready2) v(xlate.vdd) v(ready3)
tran 1u $&t_stop 0 1u
wrdata supply_good_refs.txt v(xpresent.vdd) v(ready1) v(xramping.vdd) v(ready2) v(xlate.vdd) v(ready3)
.endc
.end
