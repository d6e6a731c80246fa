* leak: leakage into the integrator node with both switches open
* ============================================================================
* leak.spice    leakage into VG, switches open, mirrors at 20 MOhm
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_steer.spice
.include ../cells/goomho_integrator.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* each piece of VG is held at 0.9 V by its own source, so the three
* contributions are read apart and added as magnitudes
VGP     VGP    0      0.9
VGN     VGN    0      0.9
VGI     VGI    0      0.9

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* The mirrors carry the 20 MOhm current, so each idle output sits at the
* rail it reaches in operation: ISRC near VDD, ISNK near VSS.
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      20meg
CSENSOR SENSE  0      5p
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror
XSTEER  ISRC ISNK VGP VGN 0 VDD VDD 0 goomho_steer
XINT    VGI VINT VINT VH VL NB PB VDD 0 goomho_integrator

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Signed currents into VG: positive flows into the node.
.control
set num_threads=1
save i(vgp) i(vgn) i(vgi) v(isrc) v(isnk)
tran 1u 400u 0 1u
meas tran isource find i(vgp) at=400u
meas tran isink find i(vgn) at=400u
meas tran iinput find i(vgi) at=400u
meas tran vsource find v(isrc) at=400u
meas tran vsink find v(isnk) at=400u
let source_pa = isource * 1e12
let sink_pa = isink * 1e12
let input_pa = iinput * 1e12
echo "source_switch_pa = $&source_pa"
echo "sink_switch_pa = $&sink_pa"
echo "integrator_input_pa = $&input_pa"
echo "idle_source_v = $&vsource"
echo "idle_sink_v = $&vsink"
.endc
.end
