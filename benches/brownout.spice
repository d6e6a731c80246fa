* brownout: whole circuit at 1 MOhm through a supply dip below the hold
* ============================================================================
* brownout.spice    hold and recovery through a 200 us dip to 1.2 V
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
.param dip = 1.2
.param fall = 70u
.param edge = 20u
.param low = 200u
.param back = {fall + 2 * edge + low}
.param tick = {64n * stepscale}
.param coarse = {1u * stepscale}
.param still = {fall + edge + 5u}
.param wake = {fall + edge + low - 5u}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
* The dip starts two periods into the run and stays 200 us below every
* hold point, then the supply returns in 20 us.
VSUP    VSUP   0      pwl(0 {vdd} {fall} {vdd} {fall + edge} {dip} {fall + edge + low} {dip} {back} {vdd})
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p

* step limit
* Corners every tick up to 5 us after VDD reaches the dip, and again from
* 5 us before it leaves it; between them the hold keeps Q still and the
* step grows to the coarse limit of the tran line. A Q edge while held
* still shows: the step shrinks on any swing, and the post counts it.
VTICK1  TICK1  0      pulse(0 1 0 {tick} {tick} 1p {2 * tick} {floor(still / (2 * tick))})
RTICK1  TICK1  0      1meg
VTICK2  TICK2  0      pwl(0 0 {tick} 1 {2 * tick} 0 r=0 td={wake})
RTICK2  TICK2  0      1meg

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Twelve periods of the law after the supply returns.
.control
set num_threads=1
save v(q) v(xfix.vdd) v(xfix.ready)
let tmax = 1e-6 * stepscale
let tstop = 290e-6 + 12 * 32e-6
tran $&tmax $&tstop 0 $&tmax
wrdata brownout.txt v(q) v(xfix.vdd) v(xfix.ready)
.endc
.end
