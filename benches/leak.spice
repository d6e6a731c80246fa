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
* contributions are read apart
VGP     VGP    0      0.9
VGN     VGN    0      0.9
VGI     VGI    0      0.9

* dump node, the integrator output in operation: swept to both ends of the
* window, where the idle outputs sit when their switch closes
VD      VD     0      0.7

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
* The mirrors carry the 20 MOhm current and both switches into VG are open,
* so each idle output sits on the dump node, as it does in operation.
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      20meg
CSENSOR SENSE  0      5p
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror
XSTEER  ISRC ISNK VGP VGN VD 0 VDD VDD 0 goomho_steer
XINT    VGI VINT VINT VH VL NB PB VDD 0 goomho_integrator

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Signed currents into VG, positive into the node, at the end of each run.
.control
set num_threads=1
save i(vgp) i(vgn) i(vgi) v(isrc) v(isnk)
foreach level 0.7 1.1
  alter vd dc = $level
  tran 1u 400u 0 1u
  let tag = $level * 10
  wrdata leak_$&tag i(vgp) i(vgn) i(vgi) v(isrc) v(isnk)
end
.endc
.end
