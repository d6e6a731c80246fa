* chain: loop delay at VH and VL for three slopes
* ============================================================================
* chain.spice    loop delay from threshold to current reversal
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      {vdd}
RSENH   SENSEH 0      1meg
CSENH   SENSEH 0      5p
RSENL   SENSEL 0      1meg
CSENL   SENSEL 0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* XH rises through VH with the sink on, XL falls through VL with the source
* on; both start 20 mV short of their threshold.
XH      VSUP SENSEH QH QNH goomho_fixture
XL      VSUP SENSEL QL QNL goomho_fixture
.ic v(xh.xdut.vint)=1.08 v(xh.xdut.vg)=0.9
.ic v(xh.xdut.xlatch.qni)=0 v(xh.xdut.xlatch.qi)=1.8
.ic v(xl.xdut.vint)=0.72 v(xl.xdut.vg)=0.9
.ic v(xl.xdut.xlatch.qni)=1.8 v(xl.xdut.xlatch.qi)=0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The delay is the overshoot past the threshold over the slope, integrator
* lag included; the slope is read over the last 8 mV before the threshold.
.control
set num_threads=1
save v(xh.xdut.vint) v(xl.xdut.vint)
echo "span_v = 0.008"
foreach r 1e5 1e6 2e7
  let tstop = 3 * 0.02 / (0.4 / (8 * 2e-12 * $r)) + 1e-6
  alter rsenh = $r
  alter rsenl = $r
  tran 2n $&tstop 0 2n
  wrdata chain_$r v(xh.xdut.vint) v(xl.xdut.vint)
end
.endc
.end
