* model_dc: V(SENSE) and the steered current in each latch state
* ============================================================================
* model_dc.spice    V-to-I, mirror and switches into VG, DC feedback
* ============================================================================
* A deck of the model bench (scripts/model_bench.tcl). Under signoff the
* core is the extracted one.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_core.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_steer.spice
.include ../cells/goomho_integrator.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice
.csparam vdd = {vdd}

* latch state: source on (DP and DN high) or sink on (both low)
VDP     DP     0      {vdd}
VDN     DN     0      {vdd}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XCORE   ID VG VINT VH VL DP DN NB PB VDD 0 goomho_core

* The integrator is held in DC feedback by RF = 2 R, so the steered current
* Is/10 sets VINT 0.1 V from VG, inside the window, where the idle output
* dumps in operation. VAM reads the current into VG.
RF      VINT   VF     2meg
VAM     VF     VG     0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Names end in the latch state (1 source on, 0 sink on) and the run (1 to
* 3, for 100 kOhm, 1 MOhm and 20 MOhm).
.control
set num_threads=1
let k = 0
foreach r 1e5 1e6 2e7
  let k = k + 1
  alter rsensor = $r
  alter rf = 2 * $r
  foreach state 1 0
    let level = $state * vdd
    alter vdp dc = $&level
    alter vdn dc = $&level
    op
    let sense = v(sense)
    let into = -i(vam)
    let vint = v(vint)
    echo "dc_r_$state$&k = $r"
    echo "dc_sense_$state$&k = $&sense"
    echo "dc_current_$state$&k = $&into"
    echo "dc_vint_$state$&k = $&vint"
  end
end
.endc
.end
