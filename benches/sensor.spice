* sensor: whole circuit from 100 kOhm down to a shorted sensor
* ============================================================================
* sensor.spice    period below the range and supply current with SENSE shorted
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
* 100 kOhm first, the reference, then falling resistance down to a 1 ohm
* short. Each run lasts 8 us plus 1.25 periods of its law, 12 us at
* 100 kOhm, at least three whole periods; the step is limited to 1.6 ns,
* a two-thousandth of the 100 kOhm period.
.control
set num_threads=1
save v(q) i(vsup)
let k = 0
foreach r 1e5 7e4 5e4 3e4 1e4 3e3 1e3 1
  let k = k + 1
  let tstop = 8e-6 + 40e-12 * $r
  alter rsensor = $r
  let tmax = 1.6e-9 * stepscale
  tran $&tmax $&tstop 0 $&tmax
  wrdata sensor_$&k v(q) i(vsup)
  echo "rsense$&k = $r"
end
.endc
.end
