* startup: whole circuit from supply ramps of 10 us, 100 us and 1 ms at 1 MOhm
* ============================================================================
* startup.spice    fourth period after each of three supply ramps, 1 MOhm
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
.param ramp = 10u
.param fine = {ramp * 1.45 / vdd}
.csparam fine = {fine}
.param tick = {64n * stepscale}
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      pwl(0 0 {ramp} {vdd})
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p

* step limit
* Corners every tick from the time that VDD passes 1.45 V, below every
* release of the supply-good hold; before that the hold keeps Q still and
* the step grows to the coarse limit of the tran line. A Q edge before the
* fine step fails the post.
VTICK   TICK   0      pwl(0 0 {tick} 1 {2 * tick} 0 r=0 td={fine})
RTICK   TICK   0      1meg

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Every node starts at zero, so each run pays the whole lead-in from the
* rails. Run 2 ramps the references and the bias with the supply, from zero
* to their values at the end of the ramp; runs 1 and 3 have them present
* from the start. Each run lasts 360 us past the time that VDD passes
* 1.62 V, by which every corner has released: at ss_cold that is the
* first period from the rail and eight more.
.control
set num_threads=1
save v(q) v(xfix.vdd) v(xfix.ready)
let k = 0
foreach ramp 10e-6 100e-6 1e-3
  let k = k + 1
  alterparam ramp = $ramp
  reset
  if k = 2
    alter @v.xfix.vrefs[pwl] = [ 0 0 $ramp 0.5 ]
    alter @v.xfix.vhs[pwl] = [ 0 0 $ramp 1.1 ]
    alter @v.xfix.vls[pwl] = [ 0 0 $ramp 0.7 ]
    alter @i.xfix.ibias[pwl] = [ 0 0 $ramp 100n ]
  end
  let reach = $ramp
  if supply > 1.62
    let reach = $ramp * 1.62 / supply
  end
  let tstop = reach + 360e-6
  let tmax = 1e-6 * stepscale
  tran $&tmax $&tstop 0 $&tmax uic
  wrdata startup_$&k v(q) v(xfix.vdd) v(xfix.ready)
  echo "ramp$&k = $ramp"
  echo "fine$&k = $&fine"
end
.endc
.end
