* jitter_poly: thermal noise of the kit's poly resistors
* ============================================================================
* jitter_poly.spice    check that res_high_po makes noise in .noise
* ============================================================================
* Written into the run folder by scripts/jitter_bench.tcl, which puts the
* path of the corner's header in place of $SIGNOFF_HEADER.
*
* One divider unit as drawn in the schematic, and one segment as the
* extraction writes it, each fed through a noiseless 1 TOhm from a source
* of 1 V AC. The gain to each node is R / 1 TOhm, which gives R; the noise
* at the node must then be that of 4kTR.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VIN     IN     0      0 ac 1
RFEEDU  IN     UNIT   1e12 noisy=0
RFEEDS  IN     SEG    1e12 noisy=0

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XUNIT   UNIT   0      0      sky130_fd_pr__res_high_po W=0.35 L=320
XSEG    SEG    0      0      sky130_fd_pr__res_high_po_0p35 l=40

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
option sparse
foreach node unit seg
  noise v($node) vin lin 2 1k 2k
  setplot previous
  let density_$node = onoise_spectrum[0]
  let gain_$node = onoise_spectrum[0] / inoise_spectrum[0]
  print density_$node gain_$node
end
.endc
.end
