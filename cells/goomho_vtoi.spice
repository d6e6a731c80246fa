* ============================================================================
* goomho_vtoi.spice    V-to-I buffer: Miller OTA and follower
* ============================================================================
* Ports: VREF FB SENSE ID NB PB VDD VSS
* Current: 0.8 uA plus Is at 1.8 V, 27 C, 100 kOhm
.subckt goomho_vtoi VREF FB SENSE ID NB PB VDD VSS

* base input pair
* tail of four stacked PMOS units, about 25 nA: sets the 20 MOhm crossover
XMTA1 ta1  PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA2 ta2  PB   ta1  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 ta3  PB   ta2  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA4 sa   PB   ta3  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt for headroom at 0.5 V input, 1.62 V; 128 um^2 for a 1.2 mV offset
* sigma, L = 16 um for first-stage gain
XMA1  n0   FB   sa   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2  n1   VREF sa   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tracking input pair
* tail copies Is/13 from the mirror input on ID, capped by the limit unit
* below: at 5 uA it carries 27.8 nA (ss_cold), as much as the base tail, so
* the copy speeds the loop only at the high-resistance end
* limit, one PMOS unit: ID sits low while the mirror starts, and an
* unlimited tail would pin n1 at VSS
XMTL  tb   PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB  sb   ID   tb   VDD sky130_fd_pr__pfet_01v8     W=1.8 L=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMB1  n0   FB   sb   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2  n1   VREF sb   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage mirror load
* 64 um^2 for matching, L = 16 um for first-stage gain: n1 moves about
* 0.1 V between 20 MOhm and 100 kOhm
XMN1  n0   n0   VSS  VSS sky130_fd_pr__nfet_01v8     W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2  n1   n0   VSS  VSS sky130_fd_pr__nfet_01v8     W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
* gain device: n1 sits midway between the mirror levels at 20 MOhm and 100 kOhm
XMCS  g    n1   VSS  VSS sky130_fd_pr__nfet_01v8     W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load, three PMOS units: above the boost current, so n1 never hits the rail
XMP2C g    PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2A g    PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B g    PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* two 30 um units, 3.6 pF: 10 kHz crossover with the base pair at 20 MOhm
* nulling resistor above 1/gm of the second stage
XRZ   g    cz   VSS sky130_fd_pr__res_high_po W=0.35 L=380
XCC1  cz   n1   sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2  cz   n1   sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* follower
* lvt, W = 32 um: near weak inversion at 5 uA, so a triode follower needs
* little more gate and g stays near its value as the drain headroom
* returns; L = 0.5 um keeps the gate node light
XMF   ID   g    SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* slew boost
* pair at half a PMOS unit, FB side an eighth of the VREF side: at balance
* it carries 6 nA against a 25 nA sink, and beats the sink only once FB is
* n Ut ln 8, about 70 mV, low; the excess, mirrored fourfold to at most
* 100 nA, pulls n1 down; with the first stage it stays below the 300 nA
* second-stage load, so n1 never leaves its operating point
XMK1  sk1  PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2  sk   PB   sk1  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKR  VSS  VREF sk   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKF  k    FB   sk   VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold sink, four NMOS units stacked
XMKT1 k    NB   kt1  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKT2 kt1  NB   kt2  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKT3 kt2  NB   kt3  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKT4 kt3  NB   VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess diode and fourfold output, short L so that k lets go fast
XMKD  k    k    VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKO  n1   k    VSS  VSS sky130_fd_pr__nfet_01v8     W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* falling slew boost
* mirror image of the rising boost, FB side eight times the VREF side, so
* at balance the VREF side carries a ninth of its tail, a fifth of the sink,
* and mismatch of the bias lines cannot turn it on; it acts once FB is
* about 70 mV high; the excess, mirrored
* eightfold, pushes n1 up and XMCS pulls g down at up to 80 mV/us. The
* mirror input starts late and SENSE jumps above VREF with g high; without
* this g falls only at the first-stage current over Cc.
XMJ1  sj1  PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ2  sj   PB   sj1  VDD sky130_fd_pr__pfet_01v8     W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJR  j    VREF sj   VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJF  VSS  FB   sj   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* threshold sink, four NMOS units stacked
XMJT1 j    NB   jt1  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJT2 jt1  NB   jt2  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJT3 jt2  NB   jt3  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJT4 jt3  NB   VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess diode, fourfold NMOS and twofold PMOS mirror into n1
XMJD  j    j    VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJO  p    j    VSS  VSS sky130_fd_pr__nfet_01v8     W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJP  p    p    VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJQ  n1   p    VDD  VDD sky130_fd_pr__pfet_01v8     W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* anti-windup
* Below about 1.55 V at 100 kOhm (ss_cold) the mirror input ID comes within
* a few mV of SENSE and the follower drops into triode; unchecked, the OTA
* winds g to VDD and n1 to VSS, and SENSE overshoots to 0.57 V for 80 us
* once the supply is back. A pair compares ID with SENSE by their gates
* alone: below about 30 mV of follower drain headroom the excess of the
* ID side over a fixed sink lifts n1 through p and starves the rising
* boost, so the second stage holds g at the edge of saturation and SENSE
* follows ID up with the supply until the OTA takes over.
* Off in range: at ss_cold, 1.62 V, 5 uA the headroom is 84 mV and the ID
* side carries a third of the sink; hazard: any excess there is an offset
* tail, one lengthened PMOS unit, about 46 nA; one device for headroom
* down to 1.2 V
XMWT  sw   PB   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, equal halves; L = 1 um for weak inversion, a sharp threshold
XMWS  VSS  SENSE sw  VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMWD  w    ID   sw   VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* threshold sink, eight NMOS units stacked, about 12 nA
XMWK1 w    NB   wk1  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK2 wk1  NB   wk2  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK3 wk2  NB   wk3  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK4 wk3  NB   wk4  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK5 wk4  NB   wk5  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK6 wk5  NB   wk6  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK7 wk6  NB   wk7  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWK8 wk7  NB   VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess diode
XMWE  w    w    VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sixteenfold into p, twofold on into n1 by XMJQ: a few nA of excess
* beat the 55 nA of first-stage tails
XMWO  p    w    VSS  VSS sky130_fd_pr__nfet_01v8     W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sixteenfold steal from k: rising boost off while g is held
XMWB  k    w    VSS  VSS sky130_fd_pr__nfet_01v8     W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* current limit
* past about 12 uA of Is the excess of a copy over a fixed sink, mirrored
* eightfold, takes the 300 nA load of g away from the follower; with SENSE
* shorted Is clamps at 16 uA (tt), 14 (ss_cold), 19 (ff_hot) instead of
* 0.45 to 1 mA. The clamp is three times the 5 uA of 100 kOhm because the
* bias lines spread about 15 % (one sigma). In range lim stays below 20 mV.
* copy: a PMOS unit lengthened to L = 3 um, Is/120, no cascode needed
XMLC  lim  ID   VDD  VDD sky130_fd_pr__pfet_01v8     W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* threshold sink, one NMOS unit
XMLT  lim  NB   VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess diode and eightfold steal: clamp 1.4 times the threshold; short L
* keeps lim light, so the g node sets the limit loop alone
XMLD  lim  lim  VSS  VSS sky130_fd_pr__nfet_01v8     W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS  g    lim  VSS  VSS sky130_fd_pr__nfet_01v8     W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* limit-loop capacitor, one 30 um unit, 1.8 pF on g: with SENSE shorted
* n1 is held only by the first-stage tail and Cc floats with it; 70 to 78
* degrees at 1.4 MHz across corners, 2 degrees off the V-to-I margins
XCG   g    VSS  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends goomho_vtoi
