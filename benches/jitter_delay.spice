* jitter_delay: comparator delay at the 1 MOhm slope
* ============================================================================
* jitter_delay.spice    delay from a threshold crossing to the comparator output
* ============================================================================
* Written into the run folder by scripts/jitter_bench.tcl, which puts the
* paths of the corner's header, the cell netlist and the project in place
* of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT.
*
* Two copies of the chain, each with its own supply and bias and ramping VINT on its own steered current:
* in XH the sink is on and VINT rises through VH, in XL the source is on and
* VINT falls through VL. Each starts 40 mV short of its threshold.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* stepscale halves the step limit for the half-step check
.param stepscale = 1
.csparam stepscale = {stepscale}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
.subckt jitter_chain DRIVE VINT R S
.include $ROOT/benches/goomho_sources.spice
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XCORE   ID VG VINT VH VL DRIVE DRIVE NB PB VDD 0 goomho_core
XCOMPH  VINT   VH     R      NB PB VDD 0 goomho_comparator
XCOMPL  VL     VINT   S      NB PB VDD 0 goomho_comparator
* hold input low: the latch runs as in the macro with VDD good
XLATCH  S R 0 Q QN VDD 0 goomho_latch
CWVINT  VINT   0      20f
CWS     S      0      3f
CWR     R      0      3f
CWNB    NB     0      20f
CWPB    PB     0      20f
CQ      Q      0      20f
CQN     QN     0      20f
.ends jitter_chain

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
* the switch gates as the latch drives them: low for the sink, high for
* the source
VSINK   SINK   0      0
VSRC    SRC    0      {vdd}
XH      SINK VINTH RH SH jitter_chain
XL      SRC  VINTL RL SL jitter_chain
.ic v(vinth)=1.06 v(xh.vg)=0.9 v(vintl)=0.74 v(xl.vg)=0.9

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* 40 mV at 25 mV/us reaches each threshold near 1.6 us.
.control
set num_threads=1
save v(vinth) v(rh) v(vintl) v(sl)
let tmax = 0.5e-9 * stepscale
tran $&tmax 2.4u 0 $&tmax
wrdata jitter_delay v(vinth) v(rh) v(vintl) v(sl)
.endc
.end
