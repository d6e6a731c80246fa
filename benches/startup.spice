* startup: whole circuit from supply ramps of 10 us, 100 us and 1 ms, 1 MOhm unless rsense is set
* ============================================================================
* startup.spice    fourth period and first word after three supply ramps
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
.param law = {32p * rsense}
.csparam law = {law}
.param ramp = 10u
* case 0 runs the three ramps in turn; case 1, 2 or 3 runs that one alone,
* so that long runs can go side by side
.param case = 0
.csparam case = {case}
.param fine = {ramp * 1.45 / vdd}
.csparam fine = {fine}
* the law's period over 500 (64 ns at 1 MOhm), at most 256 ns as on the
* linearity bench
.param tick = {min(law / 500, 256n) * stepscale}
.csparam tick = {tick}
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      pwl(0 0 {ramp} {vdd})
RSENSOR SENSE  0      {rsense}
CSENSOR SENSE  0      5p

* step limit
* The tick is the tran line's own limit from the start. A source that put
* step corners at every tick cost twice the steps, since ngspice restarts
* small after each corner. The hold keeps Q still below 1.45 V; a Q edge
* before that time fails the post.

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
* from the start. Each run lasts 17 periods of the law, and at least
* 150 us, past the time that VDD passes 1.62 V. READY rises up to about
* 50 us after that time (10 us ramp), and the first Q rise after READY
* comes about 1.6 periods after it, so at ss_cold (periods 14 % over the
* law) this leaves the first word (periods 2 to 9 after READY rises) and
* two periods after it, the last of which is the settled period. At
* 100 kOhm the 150 us leave the V-to-I over 100 us after the word to
* recover from its wind-up before the last period.
.control
set num_threads=1
save v(q) v(xfix.vdd) v(xfix.ready)
let k = 0
foreach ramp 10e-6 100e-6 1e-3
  let k = k + 1
  if case = 0 | case = k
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
    let tail = 17 * law
    if tail < 150e-6
      let tail = 150e-6
    end
    let tstop = reach + tail
    let tmax = tick
    tran $&tmax $&tstop 0 $&tmax uic
    wrdata startup_$&k v(q) v(xfix.vdd) v(xfix.ready)
    echo "ramp$&k = $ramp"
    echo "fine$&k = $&fine"
  end
end
echo "case = $&case"
echo "rsense_ohm = $&rsense"
.endc
.end
