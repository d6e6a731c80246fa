* ============================================================================
* integ.spice    integrator loop gain, ramp lag, current and VCM
* ============================================================================
.include ../cells/goomho_integrator.spice
.include ../cells/goomho_bias.spice

* supplies; the bias block has its own so that VDD carries the integrator alone
VDD  vdd 0 {vdd}
VDDB vddb 0 {vdd}

* 100 nA reference with its pin impedance
IB   0 ibias DC 100n
RIB  ibias 0 1G
CIB  ibias 0 1p
XB   ibias nb pb vddb 0 goomho_bias

* window references through their pins
VVH  vhs 0 1.1
RVH  vhs vh 1k
CVH  vh 0 2p
VVL  vls 0 0.7
RVL  vls vl 1k
CVL  vl 0 2p

XDUT vg vint vcf vh vl nb pb vdd 0 goomho_integrator

* Tian probe between VINT and VCF; a short in the transient
.param U=1
Vi   vint vcf DC 0 AC {U}
Ii   0 vint DC 0 AC {1-U}

* DC path for the operating point only
RDC  vint vg 100G

* comparator inputs and wire on VINT
XL1  0 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2  0 vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWI  vint 0 10f

* off switch drains and wire on VG
XSN  vg 0 sn 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN  sn 0 5f
XSP  vg vdd sp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSP  sp 0 5f
CWG  vg 0 10f

* steered current into VG: +-0.5 uA (100 kOhm), +-50 nA (1 MOhm), +-2.5 nA (20 MOhm)
* each slope: up for ta, down for 2 ta, up for ta; negative current raises VINT
Iramp 0 vg PWL(0 0 2u 0 2.001u -0.5u 2.3u -0.5u 2.301u 0.5u 2.9u 0.5u 2.901u -0.5u 3.2u -0.5u 3.201u 0
+ 5u 0 5.01u -50n 8u -50n 8.01u 50n 14u 50n 14.01u -50n 17u -50n 17.01u 0
+ 20u 0 20.1u -2.5n 80u -2.5n 80.1u 2.5n 200u 2.5n 200.1u -2.5n 260u -2.5n 260.1u 0)

.control
set num_threads=1

* loop gain (Tian): voltage then current injection
alterparam U=1
reset
save v(vint) i(vi)
ac dec 50 10 1e9
wrdata integ_tian_voltage.txt v(vint) i(vi)
alterparam U=0
reset
save v(vint) i(vi)
ac dec 50 10 1e9
wrdata integ_tian_current.txt v(vint) i(vi)

* ramps at the three slopes; the Cc current and one tail unit for the
* first stage's share
save v(vint) v(vg) v(xdut.vcm) i(vdd) @c.xdut.xcc.c1[i] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]
tran 2n 262u 0 2n
wrdata integ_tran v(vint) v(vg) v(xdut.vcm) i(vdd) @c.xdut.xcc.c1[i] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
