* mismatch: period gain of the whole circuit with each sample's mismatch
* ============================================================================
* mismatch.spice    line-fit gain at three resistances, block figures
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice
.include ../cells/goomho_integrator.spice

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
* DUT: whole circuit
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* DUT: Cf of a second integrator
* ---------------------------------------------------------------------------
* Cf is read as the imaginary part of the feedback admittance of its own
* instance, since the oscillating circuit has no operating point to take an
* AC run about. The instance draws its own mismatch; Cf varies with the
* corner far more than between units. It has its own supply, so the main
* supply drops to 0 V before the AC run and the operating point converges
* without a transient fallback.
VCSUP   CSUP   0      {vdd}
XCF     CG CINT CINT CH CL CNB CPB CSUP 0 goomho_integrator
VCH     CH     0      1.1
VCL     CL     0      0.7
ICB     CSUP   CIB    100n
XCBIAS  CIB CNB CPB CSUP 0 goomho_bias
RDC     CINT   CG     100G
IAC     0      CG     dc 0 ac 1

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The step limit follows the period up to 256 ns, as on the linearity
* bench. Each run lasts 1.8 periods of the law: the first rise of Q comes
* about a quarter period after the start, so one whole period follows it
* even at 100 kOhm and ss_cold (about 1.55 laws to the second rise); the
* second whole period, which 2.4 laws reached at tt, read the same as the
* first within 0.0005 % at 1 MOhm and 20 MOhm (tt, samples 1 and 2). Three resistances span the range; the 20 MOhm run also keeps VINT and
* SENSE, which give the block figures of this very sample: V(SENSE), both
* trip points (VINT where Q turns; the loop delay moves it by under 0.1 mV
* at this slope) and the two ramp rates.
.control
set num_threads=1
save v(q) v(xfix.xdut.vint) v(sense)
let k = 0
foreach r 1e5 1e6 2e7
  let k = k + 1
  let tstop = 1.8 * 32e-12 * $r
  let tmax = 32e-12 * $r / 500
  if tmax > 256e-9
    let tmax = 256e-9
  end
  let tmax = tmax * stepscale
  alter rsensor = $r
  tran $&tmax $&tstop 0 $&tmax
  wrdata mm_$&k v(q) v(xfix.xdut.vint) v(sense)
  echo "rsense$&k = $r"
end

save v(cint)
alter vsup dc = 0
ac dec 1 1k 10k
wrdata mm_cf v(cint)
.endc
.end
