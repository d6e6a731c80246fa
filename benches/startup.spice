* startup: whole circuit from a supply ramp at 1 MOhm
* ============================================================================
* startup.spice    fourth period after a 10 us supply ramp, 1 MOhm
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
* Only the supply ramps; references and bias are present from the start.
VSUP    VSUP   0      pwl(0 0 10u {vdd})
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Every node starts at zero, so the run pays the whole lead-in from the rails.
.control
set num_threads=1
save v(q)
let tmax = 64e-9 * stepscale
tran $&tmax 420u 0 $&tmax uic
wrdata startup_q.txt v(q)
echo "ramp_s = 10e-6"
.endc
.end
