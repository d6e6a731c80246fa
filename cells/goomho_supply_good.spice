* ============================================================================
* goomho_supply_good.spice    supply-good detector with hysteresis
* ============================================================================
* The release sits near Vsg(P) + Vgs(Nlvt) + Vgs(N) - Vsg(Plvt). The lvt
* PMOS moves about twice as far over the corners as the others, so the sum
* stays within about 40 mV from ss_cold to ff_hot with no reference.
.subckt goomho_supply_good READY HOLD VDD VSS

* sense stack: PMOS diode, lvt NMOS diode, poly resistor
* W/L = 8 in both diodes sets the release level; wide devices run in weak
* inversion, whose lower density makes the sum flat from 0 C to 70 C
XMP1  A     A     VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1  A     A     D     VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 x 1600 um of 0.35 um high_po, about 9 MOhm: 60 nA at 1.8 V
XR1   D     R1    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR2   R1    R2    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR3   R2    R3    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR4   R3    R4    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR5   R4    R5    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR6   R5    R6    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR7   R6    R7    VSS   sky130_fd_pr__res_high_po W=0.35 L=1600
XR8   R7    VSS   VSS   sky130_fd_pr__res_high_po W=0.35 L=1600

* level shift: lvt PMOS follower from D, body on its source
* an eighth of the stack current, W/L = 20 for weak inversion
XMP2  E     A     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMQ   VSS   D     E     E   sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
CE    E     VSS   20f

* decision: NMOS on E against a copy of the stack current
* L = 8 um keeps the NMOS at high density, so E must clear a full Vgs
XMN2  X     E     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3  X     A     VDD   VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=6.16 ps=6.16

* hysteresis: a second copy pulls X up while READY is low
* W = 4 against 2.5 lowers the hold point by about 90 mV
XMP4  H4    A     VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5  X     RUN   H4    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* X follows VDD on a fast ramp, so the output cannot release early
XMC   VDD   X     VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output chain: X high holds
* L = 1 um limits the crossing current while X moves slowly
XMP6  RUN   X     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6  RUN   X     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  HOLD  RUN   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7  HOLD  RUN   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pin driver: 20 fF and the counter input
XMP8  READY HOLD  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN8  READY HOLD  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends goomho_supply_good
