* model_leak: leakage into VG of each switch in each latch state
* ============================================================================
* model_leak.spice    off switch and integrator input, schematic blocks, 1 MOhm
* ============================================================================
* A deck of the model bench (scripts/model_bench.tcl). The pieces of VG are
* apart only on the schematic, so the mirror, switches and integrator are
* the schematic cells here, at the corner's temperature.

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
.csparam vdd = {vdd}

* each piece of VG is held at 0.9 V by its own source
VGP     VGP    0      0.9
VGN     VGN    0      0.9
VGI     VGI    0      0.9

* dump node, VINT in operation: at both ends of the window
VD      VD     0      0.7

* latch state: source on (DP and DN high) or sink on (both low)
VDP     DP     0      {vdd}
VDN     DN     0      {vdd}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror
XSTEER  ISRC ISNK VGP VGN VD DP DN VDD 0 goomho_steer
XINT    VGI VINT VINT VH VL NB PB VDD 0 goomho_integrator

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Signed currents into VG, positive into the node, at the end of each run:
* the off switch (sink with the source on, source with the sink on) and the
* integrator input. Names end in the latch state (1 source on, 0 sink on)
* and the dump level in tenths of a volt.
.control
set num_threads=1
save i(vgp) i(vgn) i(vgi)
foreach state 1 0
  let level = $state * vdd
  alter vdp dc = $&level
  alter vdn dc = $&level
  foreach dump 0.7 1.1
    alter vd dc = $dump
    tran 1u 400u 0 1u
    let tag = $dump * 10
    let off = i(vgn)[length(i(vgn)) - 1]
    if $state = 0
      let off = i(vgp)[length(i(vgp)) - 1]
    end
    let input = i(vgi)[length(i(vgi)) - 1]
    echo "leak_switch_$state$&tag = $&off"
    echo "leak_input_$state$&tag = $&input"
  end
end
.endc
.end
