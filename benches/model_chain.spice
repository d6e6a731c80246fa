* model_chain: loop delay, integrator lag and switch charge at three slopes
* ============================================================================
* model_chain.spice    whole loop through each threshold, VINT and VG kept
* ============================================================================
* A deck of the model bench (scripts/model_bench.tcl). Under signoff the
* core is the extracted one; the probe of the source switch gate is its
* extracted net.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* stepscale halves every step limit for the half-step check
.param stepscale = 1
.csparam stepscale = {stepscale}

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
* on; both start 0.1 V short of their threshold, so VG has settled on the
* ramp before the crossing at every slope.
XH      VSUP SENSEH QH QNH goomho_fixture
XL      VSUP SENSEL QL QNL goomho_fixture
.ic v(xh.xdut.vint)=1.0 v(xh.xdut.vg)=0.9
.ic v(xh.xdut.xlatch.qni)=0 v(xh.xdut.xlatch.qi)=1.8
.ic v(xl.xdut.vint)=0.8 v(xl.xdut.vg)=0.9
.ic v(xl.xdut.xlatch.qni)=1.8 v(xl.xdut.xlatch.qi)=0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Each run lasts the nominal ramp time of 0.1 V, 15 % more for the slow
* corner, and 2.5 us after it, in which the ramp after the edge settles.
* The step is 2 ns, and 20 ns on the 20 MOhm ramp, which is 80 times
* slower.
.control
set num_threads=1
save v(xh.xdut.vint) v(xh.xdut.vg) v(xh.xdut.xcore.xsteer_gp)
save v(xl.xdut.vint) v(xl.xdut.vg) v(xl.xdut.xcore.xsteer_gp)
let k = 0
foreach r 1e5 1e6 2e7
  let k = k + 1
  let tstop = 1.15 * 0.1 / (0.025 / (1e-12 * $r)) + 2.5e-6
  alter rsenh = $r
  alter rsenl = $r
  let tmax = 2e-9 * stepscale
  if $r > 1e6
    let tmax = 20e-9 * stepscale
  end
  tran $&tmax $&tstop 0 $&tmax
  wrdata model_chain_$&k v(xh.xdut.vint) v(xh.xdut.vg) v(xh.xdut.xcore.xsteer_gp) v(xl.xdut.vint) v(xl.xdut.vg) v(xl.xdut.xcore.xsteer_gp)
  echo "chain_r$&k = $r"
end
.endc
.end
