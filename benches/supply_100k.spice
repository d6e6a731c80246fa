* supply_100k: whole circuit at 100 kOhm on three supplies
* ============================================================================
* supply_100k.spice    period at 100 kOhm for 1.62, 1.8 and 1.98 V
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
.param rsense = 100k
.csparam rsense = {rsense}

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
* The corner sets process and temperature; the supply is swept here. Each
* run lasts PERIODS periods of the law, the step limit is the law's period
* over 500 (6.4 ns), as on the linearity bench at 100 kOhm.
.control
set num_threads=1
save v(q)
let law = 32e-12 * rsense
let tmax = law / 500 * stepscale
let tstop = 4.5 * law
foreach supply 1.62 1.8 1.98
  alter vsup dc = $supply
  tran $&tmax $&tstop 0 $&tmax
  let tag = $supply * 100
  wrdata supply_100k_$&tag v(q)
end
echo "rsense_ohm = $&rsense"
.endc
.end
