* jitter_trip: noise at each comparator's decision, referred to VINT
* ============================================================================
* jitter_trip.spice    trip noise of integrator and comparators at 1 MOhm
* ============================================================================
* Written into the run folder by scripts/jitter_bench.tcl, which puts the
* paths of the corner's header, the cell netlist and the project in place
* of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT.
*
* The chain is held at the instant of one decision: VINT sits where the
* comparator's third stage meets the threshold of its output inverter, found
* by bisection on a noiseless DC path around the integrator. The noise at
* that node, referred through a zero-volt probe in series with the
* comparator input, is the noise on VINT as the comparator sees it:
* integrator OTA, VCM divider and its bypass, bias, and the comparator.
* Held there, the output inverters draw through the 10 ohm supply and ring
* with it; the referred noise does not move with that resistance, the
* noise of VINT alone does, so only the referred noise is written.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include $ROOT/benches/goomho_sources.spice

* both switches open: the steered currents go to the dump path, so no
* current noise is integrated here (the current bench takes it)
VDP     DP     0      0
VDN     DN     0      {vdd}

* DC path from VINT to VG; it has no noise and no resistance to ground
* across VG, so the OTA still sees a feedback factor of one. VSET places
* VINT at the trip point.
VSET    VINT   NDC    0.2
RDC     VG     NDC    1e8 noisy=0

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XCORE   ID VG VINT VH VL DP DN NB PB VDD 0 goomho_core

* probes in series with each comparator's VINT input
VPRH    VINTH  VINT   0 ac 1
VPRL    VINTL  VINT   0 ac 1
XCOMPH  VINTH  VH     R      NB PB VDD 0 goomho_comparator
XCOMPL  VL     VINTL  S      NB PB VDD 0 goomho_comparator
* hold input low: the latch runs as in the macro with VDD good
XLATCH  S R 0 Q QN VDD 0 goomho_latch

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* estimated wire loads as in the top level
CWVINT  VINT   0      20f
CWS     S      0      3f
CWR     R      0      3f
CWNB    NB     0      20f
CWPB    PB     0      20f
CQ      Q      0      20f
CQN     QN     0      20f

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* KLU breaks .noise, so the default sparse solver is set. The search keeps
* its bounds in the constants plot, which outlives each operating point.
* The decision error is OUT3 less OUT4 of the comparator, zero where OUT3
* sits at its inverter's threshold, signed to rise with VSET. It stops
* once the error is within 50 mV, well inside the linear range of OUT3.
.control
set num_threads=1
option sparse

setplot const
let sign_h = 1
let sign_l = -1
let low_h = 0.175
let low_l = -0.225

foreach side h l
  setplot const
  let sign = sign_$side
  let lo = low_$side
  let hi = lo + 0.05
  let steps = 0
  set done = 0
  while steps < 40
    alter vset = (lo + hi) / 2
    op
    let sample = sign * (v(xcomp{$side}.out3) - v(xcomp{$side}.out4))
    set above = 0
    if sample > 0
      set above = 1
    end
    if abs(sample) < 0.05
      set done = 1
    end
    setplot const
    let steps = steps + 1
    destroy all
    if $done > 0
      break
    end
    if $above > 0
      let hi = (lo + hi) / 2
    else
      let lo = (lo + hi) / 2
    end
  end
  if $done = 0
    echo jitter_trip: no decision found for comparator $side
    quit 1
  end

  alter vset = (lo + hi) / 2
  op
  let trip_v_$side = v(vint)
  let decision_error_v_$side = sign * (v(xcomp{$side}.out3) - v(xcomp{$side}.out4))
  let search_steps_$side = steps
  print trip_v_$side decision_error_v_$side search_steps_$side

  noise v(xcomp{$side}.out3) vpr$side dec 20 1 1g
  setplot previous
  wrdata jitter_decision_$side inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
