* linearity_high: whole circuit from 20 to 100 MOhm
* ============================================================================
* linearity_high.spice    period at 20M to 100M, weighted line fit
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
RSENSOR SENSE  0      20meg
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Each run lasts 2.4 periods of the law, enough for one whole settled period
* after the first set. The step limit follows the period up to 256 ns: a
* comparator that approaches its threshold at the 20 MOhm slope needs that
* step, or halving it moves the period by 0.35 %.
.control
set num_threads=1
save v(q)
let k = 0
foreach r 2e7 3e7 5e7 7e7 1e8
  let k = k + 1
  let tstop = 2.4 * 32e-12 * $r
  let tmax = 32e-12 * $r / 500
  if tmax > 256e-9
    let tmax = 256e-9
  end
  let tmax = tmax * stepscale
  alter rsensor = $r
  tran $&tmax $&tstop 0 $&tmax
  wrdata linh_$&k v(q)
  echo "rsense$&k = $r"
end
.endc
.end
