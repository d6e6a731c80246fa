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
save v(q) v(vsup) i(vsup) i(v.xfix.vrefs) i(v.xfix.vhs) i(v.xfix.vls) v(xfix.ibias)
tran 2n 12u 0 2n
let delivered = -v(vsup) * i(vsup) - 0.5 * i(v.xfix.vrefs) - 1.1 * i(v.xfix.vhs) - 0.7 * i(v.xfix.vls) + 100e-9 * v(xfix.ibias)
wrdata power.txt v(q) delivered
.endc
.end
