* power: whole circuit at 100 kOhm
* ============================================================================
* power.spice    analog power at 100 kOhm over whole periods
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
RSENSOR SENSE  0      100k
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Power is what the bench sources deliver: the supply, the three references
* and the master bias.
.control
set num_threads=1
save v(q) v(vsup) i(vsup) v(xfix.refs) i(v.xfix.vrefs) v(xfix.hs) i(v.xfix.vhs) v(xfix.ls) i(v.xfix.vls) v(xfix.ibias)
let tmax = 2e-9 * stepscale
tran $&tmax 12u 0 $&tmax
wrdata power.txt v(q) v(vsup) i(vsup) v(xfix.refs) i(v.xfix.vrefs) v(xfix.hs) i(v.xfix.vhs) v(xfix.ls) i(v.xfix.vls) v(xfix.ibias)
.endc
.end
