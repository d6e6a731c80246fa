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
alterparam U=0
reset
save v(vint) i(vi)
ac dec 50 10 1e9
let vx1 = ac1.v(vint)
let ix1 = ac1.i(vi)
let vx2 = ac2.v(vint)
let ix2 = ac2.i(vi)
let tl = -1/(1-1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tdb=0 cross=last
meas ac phu find tph at=fu
let fu_mhz = fu/1e6
let pm_deg = 180 + phu
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"

* ramps
save v(vint) v(vg) v(xdut.vcm) i(vdd) @c.xdut.xcc.c1[i] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]
tran 2n 262u 0 2n
let icc = @c.xdut.xcc.c1[i]
let itail = 9*@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]
meas tran iavg avg i(vdd) from=0.5u to=1.9u
meas tran vcm avg v(xdut.vcm) from=0.5u to=1.9u
meas tran v0 find v(vint) at=1.9u
meas tran tl_idle avg itail from=0.5u to=1.9u

* 0.25 V/us: VG at one VINT level rising and falling; slope from VINT
let lvl = v0 + 0.035
meas tran vgr find v(vg) when v(vint)=$&lvl rise=1
meas tran vgf find v(vg) when v(vint)=$&lvl fall=1
meas tran t1 when v(vint)=$&lvl rise=1
meas tran t2 when v(vint)=$&lvl fall=1
meas tran icr find icc at=$&t1
meas tran icf find icc at=$&t2
let ta = t1 - 40n
let tb = t1 + 40n
meas tran raa find v(vint) at=$&ta
meas tran rab find v(vint) at=$&tb
let ra = (rab - raa)/(2*40n)
let ta = t2 - 40n
let tb = t2 + 40n
meas tran faa find v(vint) at=$&ta
meas tran fab find v(vint) at=$&tb
let fa = (fab - faa)/(2*40n)
let slope = (abs(ra) + abs(fa))/2
let dvg = abs(vgr - vgf)/2
let lag_ns = 1e9*dvg/slope
let vg_lag_mv = 1e3*dvg
let stage1_pct = 100*(abs(icr) + abs(icf))/2/tl_idle
let slope_v_us = slope/1e6

* 0.025 V/us
meas tran vgr2 find v(vg) when v(vint)=$&lvl rise=1 from=5u to=18u
meas tran vgf2 find v(vg) when v(vint)=$&lvl fall=1 from=5u to=18u
meas tran t3 when v(vint)=$&lvl rise=1 from=5u to=18u
meas tran t4 when v(vint)=$&lvl fall=1 from=5u to=18u
let ta = t3 - 0.4u
let tb = t3 + 0.4u
meas tran ra2a find v(vint) at=$&ta
meas tran ra2b find v(vint) at=$&tb
let ra2 = (ra2b - ra2a)/(2*0.4u)
let ta = t4 - 0.4u
let tb = t4 + 0.4u
meas tran fa2a find v(vint) at=$&ta
meas tran fa2b find v(vint) at=$&tb
let fa2 = (fa2b - fa2a)/(2*0.4u)
let lag_1m_ns = 1e9*abs(vgr2 - vgf2)/(abs(ra2) + abs(fa2))

* 1.25 mV/us
meas tran vgr3 find v(vg) when v(vint)=$&lvl rise=1 from=20u to=262u
meas tran vgf3 find v(vg) when v(vint)=$&lvl fall=1 from=20u to=262u
meas tran t5 when v(vint)=$&lvl rise=1 from=20u to=262u
meas tran t6 when v(vint)=$&lvl fall=1 from=20u to=262u
let ta = t5 - 8u
let tb = t5 + 8u
meas tran ra3a find v(vint) at=$&ta
meas tran ra3b find v(vint) at=$&tb
let ra3 = (ra3b - ra3a)/(2*8u)
let ta = t6 - 8u
let tb = t6 + 8u
meas tran fa3a find v(vint) at=$&ta
meas tran fa3b find v(vint) at=$&tb
let fa3 = (fa3b - fa3a)/(2*8u)
let lag_20m_ns = 1e9*abs(vgr3 - vgf3)/(abs(ra3) + abs(fa3))

let current_ua = -1e6*iavg
let vcm_mv = 1e3*vcm
echo "lag_ns = $&lag_ns"
echo "vg_lag_mv = $&vg_lag_mv"
echo "slope_v_us = $&slope_v_us"
echo "stage1_pct = $&stage1_pct"
echo "lag_1m_ns = $&lag_1m_ns"
echo "lag_20m_ns = $&lag_20m_ns"
echo "current_ua = $&current_ua"
echo "vcm_mv = $&vcm_mv"
.endc
.end
