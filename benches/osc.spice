* osc: whole circuit at 1 MOhm
* ============================================================================
* osc.spice    whole circuit at 1 MOhm, period against 16 Cf R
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
.param rsense = 1meg
.param period = {32p * rsense}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      {vdd}
RSENSOR SENSE  0      {rsense}
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(q)
let tmax = 64e-9 * stepscale
tran 20n 90u 0 $&tmax
wrdata osc_q.txt v(q)
echo "rsense_ohm = 1e6"
.endc
.end
