* ============================================================================
* goomho_mirror.spice    10:1:1 PMOS and 1:1 NMOS low-voltage cascode mirrors
* ============================================================================
.subckt goomho_mirror ID ISRC ISNK NB PB VDD VSS

* ---------------------------------------------------------------------------
* PMOS units: gate line ID, cascode gate VCP
* ---------------------------------------------------------------------------
* W = 64 um, L = 4 um: 256 um^2 a unit for matching, since the units run
* in weak inversion where the current follows Vt at 1/(n Ut); W/L = 16
* keeps Vsg at 5 uA low enough in ss_cold for the follower drain

* input, ten units
XMP1A  XA   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1B  XB   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1C  XC   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1D  XD   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1E  XE   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1F  XF   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1G  XG   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1H  XH   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1I  XI   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1J  XJ   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* input cascodes: W/L = 8 keeps them near weak inversion for a low Vsg
XMP2A  ID   VCP  XA   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2B  ID   VCP  XB   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2C  ID   VCP  XC   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2D  ID   VCP  XD   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2E  ID   VCP  XE   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2F  ID   VCP  XF   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2G  ID   VCP  XG   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2H  ID   VCP  XH   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2I  ID   VCP  XI   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2J  ID   VCP  XJ   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* source output, one unit
XMP1S  XS   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP2S  ISRC VCP  XS   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS reference output, one unit
XMP1N  XN   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP2N  NREF VCP  XN   VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half unit feeding the NMOS cascode replica
XMP1R  XR   ID   VDD  VDD sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP2R  VCN  VCP  XR   VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies at the array ends
XMPD1  VDD  VDD  VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMPD2  VDD  VDD  VDD  VDD sky130_fd_pr__pfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---------------------------------------------------------------------------
* NMOS units: gate line NREF, cascode gate VCN
* ---------------------------------------------------------------------------
* W = L = 16 um: 256 um^2 a unit for matching, as the PMOS units
XMN3I  YI   NREF VSS  VSS sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4I  NREF VCN  YI   VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3O  YO   NREF VSS  VSS sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4O  ISNK VCN  YO   VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half unit feeding the PMOS cascode replica
XMN3R  YR   NREF VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4R  VCP  VCN  YR   VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMND1  VSS  VSS  VSS  VSS sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMND2  VSS  VSS  VSS  VSS sky130_fd_pr__nfet_01v8 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------------------
* Cascode replicas
* ---------------------------------------------------------------------------
* Each replica diode is far weaker than its cascode at half the current,
* so the unit under it keeps about nUt ln 24 plus a little (L = 8 um on the
* NMOS side raises that to about 50 mV over Vdsat at 100 kOhm, ff_hot).
* A fixed start-up current keeps each replica alive when Is is zero, which
* breaks the loop between the two mirrors; it raises the replica voltage
* at the low end, so on the NMOS side it is kept to about 12 nA, and the
* NMOS input cascode stays saturated at 20 MOhm, ff_hot.
XMPB   VCP  VCP  VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB   VCN  VCN  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up currents from the bias lines: they pull the cascode gates off
* the rails within a few us of the supply ramp
* VCP: one 100 nA unit
XMNS   VCP  NB   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCN: eight PMOS units stacked, about 12 nA
XMPS1  VCN  PB   PS1  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2  PS1  PB   PS2  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS3  PS2  PB   PS3  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS4  PS3  PB   PS4  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS5  PS4  PB   PS5  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS6  PS5  PB   PS6  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS7  PS6  PB   PS7  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS8  PS7  PB   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends goomho_mirror
