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
* Parameters
* ---------------------------------------------------------------------------
* stepscale halves every step limit for the half-step check (make halfstep)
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
* on; both start 60 mV short of their threshold, clear of the first kick.
XH      VSUP SENSEH QH QNH goomho_fixture
XL      VSUP SENSEL QL QNL goomho_fixture
.ic v(xh.xdut.vint)=1.04 v(xh.xdut.vg)=0.9
.ic v(xh.xdut.xlatch.qni)=0 v(xh.xdut.xlatch.qi)=1.8
.ic v(xl.xdut.vint)=0.76 v(xl.xdut.vg)=0.9
.ic v(xl.xdut.xlatch.qni)=1.8 v(xl.xdut.xlatch.qi)=0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The delay runs from VINT crossing the threshold to the source switch gate
* crossing mid-supply, the moment the steered current reverses; integrator
* lag is measured apart on the integrator bench.
.control
set num_threads=1
save v(xh.xdut.vint) v(xh.xdut.xcore.xsteer_gp) v(xl.xdut.vint) v(xl.xdut.xcore.xsteer_gp)
foreach r 1e5 1e6 2e7
  let tstop = 0.1 / (0.4 / (8 * 2e-12 * $r)) + 1e-6
  alter rsenh = $r
  alter rsenl = $r
  let tmax = 2e-9 * stepscale
  tran $&tmax $&tstop 0 $&tmax
  wrdata chain_$r v(xh.xdut.vint) v(xh.xdut.xcore.xsteer_gp) v(xl.xdut.vint) v(xl.xdut.xcore.xsteer_gp)
end
.endc
.end
