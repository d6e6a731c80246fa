* ============================================================================
* goomho_supply_good.spice    supply-good detector with hysteresis
* ============================================================================
* The release sits near Vsg(P) + Vgs(Nlvt) + Vgs(N) - Vsg(Plvt). The lvt
* PMOS moves about twice as far over the corners as the others, so the sum
* stays within about 40 mV from ss_cold to ff_hot with no reference.
* Every device whose threshold enters the sum or sets a current ratio is a
* series stack of wide units at the first cut's W/L: the units keep its
* short-channel corner behaviour, the area cuts Vt mismatch by about four.
* Ports READY HOLD VDD VSS; about 0.09 uA at tt, 1.8 V, of 0.3 uA.
.subckt goomho_supply_good READY HOLD VDD VSS

* sense stack: PMOS diode, lvt NMOS diode, poly resistor
* four units of W/L = 96 in series, W/L = 24 in all: weak inversion, whose
* lower density makes the sum flat from 0 C to 70 C; 96 um2 each diode
XMP1A  A     A     MP1_1 VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP1B  MP1_1 A     MP1_2 VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP1C  MP1_2 A     MP1_3 VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP1D  MP1_3 A     VDD   VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN1A  A     A     MN1_1 VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN1B  MN1_1 A     MN1_2 VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN1C  MN1_2 A     MN1_3 VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN1D  MN1_3 A     D     VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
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
* a 24th of the stack current from eight units of W/L = 8 (16 um2, the
* ratio's Vt error under 2 mV); follower W/L = 20 for weak inversion,
* two units for 80 um2
XMP2A  E     A     MP2_1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B  MP2_1 A     MP2_2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C  MP2_2 A     MP2_3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2D  MP2_3 A     MP2_4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2E  MP2_4 A     MP2_5 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2F  MP2_5 A     MP2_6 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2G  MP2_6 A     MP2_7 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2H  MP2_7 A     VDD   VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQA  VSS   D     MQ_1  E   sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQB  MQ_1  D     E     E   sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
CE    E     VSS   20f

* decision: NMOS on E against a copy of the stack current
* L = 8 um keeps the NMOS at high density, so E must clear a full Vgs;
* W = 0.42 um: its narrow-width corner shift pulls ss_cold and ff_hot together
XMN2  X     E     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy: 5/8 of the stack current, four units of W/L = 60 (60 um2)
XMP3A  X     A     MP3_1 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP3B  MP3_1 A     MP3_2 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP3C  MP3_2 A     MP3_3 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP3D  MP3_3 A     VDD   VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* hysteresis: a third of the stack current more pulls X up while READY is
* low; four units of W/L = 32 set about 70 mV
XMP4A  H4    A     MP4_1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4B  MP4_1 A     MP4_2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4C  MP4_2 A     MP4_3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4D  MP4_3 A     VDD   VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
