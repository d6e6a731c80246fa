goomho comparator and latch bench
* ============================================================================
* comp.spice    comparator and latch loop delay, trip and current
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../cells/goomho_comparator.spice
.include ../cells/goomho_latch.spice
.include ../cells/goomho_bias.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* VINT ramps at the slopes of 100 kOhm, 1 MOhm and 20 MOhm (0.25 V/us,
* 25 mV/us, 1.25 mV/us). The two slow slopes cover only +-20 mV around the
* threshold and the approach runs at the fast slope.
.param vh=1.1 vl=0.7

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* supplies
VDD    vsup     0        {vdd}
RDD    vsup     vdd_dut  10
VDDB   vsupb    0        {vdd}
RDDB   vsupb    vdd_bias 10

* master bias
IBIAS  vdd_bias ibias    100n
RIB    ibias    0        1G
CIB    ibias    0        1p

* window references
VVH    vh_src   0        {vh}
RVH    vh_src   vh       1k
CVH    vh       0        2p
VVL    vl_src   0        {vl}
RVL    vl_src   vl       1k
CVL    vl       0        2p

* integrator output
VINT   vint_src 0 PWL(0 0.9 1u 0.9 2u 0.65 3u 0.65
+  5u 1.15 6u 1.15 8u 0.65 9u 0.65
+  10.72u 1.08 12.32u 1.12 12.44u 1.15 13.44u 1.15
+  15.16u 0.72 16.76u 0.68 16.88u 0.65 17.88u 0.65
+  19.60u 1.08 51.60u 1.12 51.72u 1.15 52.72u 1.15
+  54.44u 0.72 86.44u 0.68 86.56u 0.65 87.56u 0.65)
RINT   vint_src vint     1k

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
XBIAS  ibias nb pb vdd_bias 0 goomho_bias
XCMPH  vint vh r nb pb vdd_dut 0 goomho_comparator
XCMPL  vl vint s nb pb vdd_dut 0 goomho_comparator
* hold input low: the latch runs as in the macro with VDD good
XLATCH s r 0 q qn vdd_dut 0 goomho_latch

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Q drives its pin and the counter input, QN its pin and two switch drivers
CQ     q        0        25f
CQN    qn       0        20f
XDN1   drv1 qn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1   drv1 qn vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN2   drv2 qn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2   drv2 qn vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CDRV1  drv1     0        5f
CDRV2  drv2     0        5f

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vint) v(r) v(s) v(q) v(qn) v(vdd_dut) i(VDD)
tran 0.5n 87.6u 0 1n
wrdata comp_tran v(vint) v(r) v(s) v(q) v(qn) v(vdd_dut) i(VDD)
.endc

.end
