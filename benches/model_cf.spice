* model_cf: feedback capacitance of the integrator in the core
* ============================================================================
* model_cf.spice    Cf between VG and VINT, from an AC run of the core
* ============================================================================
* A deck of the model bench (scripts/model_bench.tcl). Under signoff the
* core is the extracted one, so Cf holds the wiring between VG and VINT.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_core.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_steer.spice
.include ../cells/goomho_integrator.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* both switches open, the mirrors at the 1 MOhm current, idle outputs
* dumping into VINT
VDP     DP     0      0
VDN     DN     0      {vdd}
IID     ID     0      0.5u

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XCORE   ID VG VINT VH VL DP DN NB PB VDD 0 goomho_core

* Cf is read as the imaginary part of the feedback admittance: 1 A AC into
* VG, and 10 GOhm from VINT to VG for the operating point, 125 times the
* reactance of Cf at 1 kHz.
RDC     VINT   VG     10G
IAC     0      VG     dc 0 ac 1

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vint)
ac dec 1 1k 10k
wrdata model_cf v(vint)
.endc
.end
