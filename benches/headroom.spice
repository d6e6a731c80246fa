* headroom: saturation margins of the follower, mirrors and switches
* ============================================================================
* headroom.spice    Vds - Vdsat at both range ends, switches closed
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_steer.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* VG at the common mode; both switches into VG closed at once, so every
* output path sits where it does while its own current is steered
VG      VG     0      0.9
VD      VD     0      0.9

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      100k
CSENSOR SENSE  0      5p
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror
XSTEER  ISRC ISNK VG VG VD VDD 0 VDD 0 goomho_steer

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Raw Vds and Vdsat of each device at both range ends; the post step takes
* the margins.
.control
set num_threads=1
let k = 0
foreach r 1e5 2e7
  let k = k + 1
  alter rsensor = $r
  op
  echo "rsense$&k = $r"
  let vds = @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xvtoi.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "vds_follower$&k = $&vds"
  echo "vdsat_follower$&k = $&vdsat"
  let vds = @m.xmirror.xmp1a.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_src_input$&k = $&vds"
  echo "vdsat_src_input$&k = $&vdsat"
  let vds = @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_src_input_cascode$&k = $&vds"
  echo "vdsat_src_input_cascode$&k = $&vdsat"
  let vds = @m.xmirror.xmp1s.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp1s.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_src_output$&k = $&vds"
  echo "vdsat_src_output$&k = $&vdsat"
  let vds = @m.xmirror.xmp2s.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp2s.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_src_output_cascode$&k = $&vds"
  echo "vdsat_src_output_cascode$&k = $&vdsat"
  let vds = @m.xmirror.xmp1n.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp1n.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_nref_output$&k = $&vds"
  echo "vdsat_nref_output$&k = $&vdsat"
  let vds = @m.xmirror.xmp2n.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xmirror.xmp2n.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_nref_output_cascode$&k = $&vds"
  echo "vdsat_nref_output_cascode$&k = $&vdsat"
  let vds = @m.xmirror.xmn3i.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xmirror.xmn3i.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_snk_input$&k = $&vds"
  echo "vdsat_snk_input$&k = $&vdsat"
  let vds = @m.xmirror.xmn4i.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xmirror.xmn4i.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_snk_input_cascode$&k = $&vds"
  echo "vdsat_snk_input_cascode$&k = $&vdsat"
  let vds = @m.xmirror.xmn3o.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xmirror.xmn3o.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_snk_output$&k = $&vds"
  echo "vdsat_snk_output$&k = $&vdsat"
  let vds = @m.xmirror.xmn4o.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xmirror.xmn4o.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_snk_output_cascode$&k = $&vds"
  echo "vdsat_snk_output_cascode$&k = $&vdsat"
  let vds = @m.xsteer.xmps.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xsteer.xmps.msky130_fd_pr__pfet_01v8[vdsat]
  echo "vds_src_switch$&k = $&vds"
  echo "vdsat_src_switch$&k = $&vdsat"
  let vds = @m.xsteer.xmns.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xsteer.xmns.msky130_fd_pr__nfet_01v8[vdsat]
  echo "vds_snk_switch$&k = $&vds"
  echo "vdsat_snk_switch$&k = $&vdsat"
end
.endc
.end
