* low_supply: whole circuit on DC supplies from 1.45 V to the corner's own, hold forced off
* ============================================================================
* low_supply.spice    period against supply below the range, unheld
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
.csparam rsense = {rsense}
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
* Supplies from 1.45 V, below the 1.50 V good supply, up to the corner's
* own in steps of 0.1 V or less; the own supply (the 0 in the list) runs
* last and is the reference of every period. Each run lasts 2.8 periods of
* the law, one whole settled period after the first set even at 1.45 V at
* ss_cold; the step limit is the law's period over 500, as on the
* linearity bench (64 ns at 1 MOhm).
.control
set num_threads=1
save v(q)
let law = 32e-12 * rsense
let tmax = law / 500 * stepscale
let tstop = 2.8 * law
let k = 0
foreach point 1.45 1.50 1.55 1.60 1.70 1.80 1.90 0
  let level = $point
  let go = 0
  if level < supply - 1e-3
    let go = 1
  end
  if level = 0
    let level = supply
    let go = 1
  end
  if go = 1
    let k = k + 1
    alter vsup dc = $&level
    tran $&tmax $&tstop 0 $&tmax
    wrdata low_supply_$&k v(q)
    echo "supply$&k = $&level"
  end
end
echo "rsense_ohm = $&rsense"
echo "supply_v = $&supply"
.endc
.end
