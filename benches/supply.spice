* supply: whole circuit at 1 MOhm on three supplies
* ============================================================================
* supply.spice    period at 1 MOhm for 1.62, 1.8 and 1.98 V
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
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The corner sets process and temperature; the supply is swept here.
.control
set num_threads=1
save v(q)
let tmax = 64e-9 * stepscale
foreach supply 1.62 1.8 1.98
  alter vsup dc = $supply
  tran $&tmax 80u 0 $&tmax
  let tag = $supply * 100
  wrdata supply_$&tag v(q)
end
.endc
.end
