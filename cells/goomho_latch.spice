* ============================================================================
* goomho_latch.spice    NOR set-reset latch with output buffers
* ============================================================================
.subckt goomho_latch S R HOLD Q QN VDD VSS

* reset gate, QI = NOR(R, QNI)
* minimum devices, the latch sees only gate loads
XMP1  A1    R     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2  QI    QNI   A1    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1  QI    R     VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2  QI    QNI   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: QI pulled low; QNI is high by then, so its PMOS is off
XMN7  QI    HOLD  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set gate, QNI = NOR(S AND RUN, QI)
* S and RUN in series at twice the width keep the set edge as fast as one
* minimum device; the PMOS on RUN bypasses S while held
XMP3  A2    S     VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7  A2    RUN   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4  QNI   QI    A2    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3  QNI   S     B2    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8  B2    RUN   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4  QNI   QI    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold inverter, RUN = not HOLD
XMP9  RUN   HOLD  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9  RUN   HOLD  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* each output inverts the opposite node, so both paths are one gate long
* twice minimum for 25 fF of pin and counter load
XMN5  Q     QNI   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP5  Q     QNI   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6  QN    QI    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP6  QN    QI    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends goomho_latch
