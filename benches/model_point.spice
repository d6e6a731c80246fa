* model_point: whole circuit at one resistance
* ============================================================================
* model_point.spice    period at one sensor resistance, read as linearity
* ============================================================================
* A deck of the model bench (scripts/model_bench.tcl), which writes one copy
* a resistance with rsense set and runs each in a folder of its own, side by
* side. No fit reads these periods; the model is held against them. Under
* signoff the core is the extracted one. Start, run length and step limit
* are those of linearity.spice, so the period is the one that bench reads.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
.param rsense = 1meg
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
* 2.4 periods of the law, the step limit following the period up to 256 ns,
* as in linearity.spice.
.control
set num_threads=1
save v(q)
let tstop = 2.4 * 32e-12 * rsense
let tmax = 32e-12 * rsense / 500
if tmax > 256e-9
  let tmax = 256e-9
end
tran $&tmax $&tstop 0 $&tmax
wrdata model_point_q.txt v(q)
echo "rsense_ohm = $&rsense"
.endc
.end
