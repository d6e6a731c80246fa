* low_supply: whole circuit at 1 MOhm on a DC supply, hold forced off
* ============================================================================
* low_supply.spice    period at 1 MOhm below the supply range, unheld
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
.param rsense = 1meg
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      {vdd}
RSENSOR SENSE  0      {rsense}
CSENSOR SENSE  0      5p

* The oscillator must run unheld at any supply here, so a stiff bench source
* holds the detector's HOLD output low and overrides it.
VHOLD   XFIX.XDUT.HOLD 0 0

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
tran 20n 90u 0 64n
wrdata low_supply_q.txt v(q)
echo "rsense_ohm = 1e6"
echo "supply_v = $&supply"
.endc
.end
