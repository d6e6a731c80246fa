* jitter_current: noise of the steered currents at 1 MOhm, and Cf
* ============================================================================
* jitter_current.spice    steered current noise and feedback capacitance
* ============================================================================
* Written into the run folder by scripts/jitter_bench.tcl, which puts the
* paths of the corner's header, the cell netlist and the project in place
* of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT.
*
* VG and VINT are held at the middle of the window, so the current through
* VVG is the steered current alone: sensor, V-to-I, both mirrors and the
* switch. HI copies it to a voltage for .noise, in A/sqrt(Hz).

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include $ROOT/benches/goomho_sources.spice

VVG     VG     0      0.9
VVINT   VINT   0      0.9 ac 1
HI      IVG    0      VVG    1

* source on (Q low); the control section turns the sink on
VDP     DP     0      {vdd}
VDN     DN     0      {vdd}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XCORE   ID VG VINT VH VL DP DN NB PB VDD 0 goomho_core

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
CWSENSE SENSE  0      20f
CWNB    NB     0      20f
CWPB    PB     0      20f

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Cf is the current into VG per volt on VINT at 1 kHz, the extracted
* wiring between the two included. KLU breaks .noise, so the default
* sparse solver is set; the noise input must have an AC value.
.control
set num_threads=1
option sparse

op
let source_a = i(vvg)
print source_a
ac lin 1 1k 1k
let cf_f = imag(i(vvg)) / (2 * pi * 1e3)
print cf_f
noise v(ivg) vvint dec 20 1 1e8
setplot previous
wrdata jitter_current_source onoise_spectrum

alter vdp = 0
alter vdn = 0
op
let sink_a = -i(vvg)
print sink_a
noise v(ivg) vvint dec 20 1 1e8
setplot previous
wrdata jitter_current_sink onoise_spectrum
.endc
.end
