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
XLATCH s r q qn vdd_dut 0 goomho_latch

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

* switching level
meas tran vsup avg v(vdd_dut) from=5.2u to=6u
let vhalf = vsup/2

* loop delay, VINT crossing to QN (rising at VH, falling at VL)
meas tran dh1 trig v(vint) val=1.1 rise=1 td=3u    targ v(qn) val=$&vhalf rise=1 td=3u
meas tran dl1 trig v(vint) val=0.7 fall=1 td=6u    targ v(qn) val=$&vhalf fall=1 td=6u
meas tran dh2 trig v(vint) val=1.1 rise=1 td=9u    targ v(qn) val=$&vhalf rise=1 td=9u
meas tran dl2 trig v(vint) val=0.7 fall=1 td=13.44u targ v(qn) val=$&vhalf fall=1 td=13.44u
meas tran dh3 trig v(vint) val=1.1 rise=1 td=17.88u targ v(qn) val=$&vhalf rise=1 td=17.88u
meas tran dl3 trig v(vint) val=0.7 fall=1 td=52.72u targ v(qn) val=$&vhalf fall=1 td=52.72u

* trip points at the slowest slope, from the comparator outputs
meas tran th find v(vint) when v(r)=$&vhalf rise=1 td=17.88u
meas tran tl find v(vint) when v(s)=$&vhalf rise=1 td=52.72u

* idle current of both comparators and the latch, in both latch states
meas tran ihigh avg i(VDD) from=5.2u to=6u
meas tran ilow  avg i(VDD) from=8.2u to=9u

* QN edges after the first set, six when nothing chatters
let qnhigh = v(qn) gt vhalf
let after  = time gt 3u
let npts   = length(qnhigh) - 1
let qnnow  = qnhigh[1,$&npts]
let qnprev = qnhigh[0,$&npts - 1]
let qnmask = after[1,$&npts]
let qnstep = abs(qnnow - qnprev)*qnmask
let qn_edges = mean(qnstep)*length(qnstep)

* latch output levels in both states
meas tran q_reset  find v(q)  at=5.9u
meas tran qn_reset find v(qn) at=5.9u
meas tran q_set    find v(q)  at=8.9u
meas tran qn_set   find v(qn) at=8.9u
let split_reset = qn_reset - q_reset
let split_set   = q_set - qn_set
let latch_split_v = split_reset
if split_set lt split_reset
  let latch_split_v = split_set
end

let delay_h_100k_ns = dh1*1e9
let delay_h_1m_ns   = dh2*1e9
let delay_h_20m_ns  = dh3*1e9
let delay_l_100k_ns = dl1*1e9
let delay_l_1m_ns   = dl2*1e9
let delay_l_20m_ns  = dl3*1e9
let trip_h_mv       = (th - 1.1)*1e3
let trip_l_mv       = (tl - 0.7)*1e3
let current_ua      = -(ihigh + ilow)/2*1e6
echo "delay_h_100k_ns = $&delay_h_100k_ns"
echo "delay_h_1m_ns = $&delay_h_1m_ns"
echo "delay_h_20m_ns = $&delay_h_20m_ns"
echo "delay_l_100k_ns = $&delay_l_100k_ns"
echo "delay_l_1m_ns = $&delay_l_1m_ns"
echo "delay_l_20m_ns = $&delay_l_20m_ns"
echo "trip_h_mv = $&trip_h_mv"
echo "trip_l_mv = $&trip_l_mv"
echo "current_ua = $&current_ua"
echo "qn_edges = $&qn_edges"
echo "latch_split_v = $&latch_split_v"
.endc

.end
