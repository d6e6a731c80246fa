* kick: VG disturbance and charge at the switch edges, 100 kOhm
* ============================================================================
* kick.spice    VG and VINT across the switch edges at 100 kOhm
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* stepscale halves every step limit for the half-step check (make halfstep)
.param stepscale = 1
.csparam stepscale = {stepscale}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      {vdd}
RSENSOR SENSE  0      100k
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The drain currents of both switches into VG give the charge that each
* edge adds beyond the steered current. The device probes need the
* schematic core: signoff sim ... kick --schematic.
.control
set num_threads=1
save v(q) v(xfix.xdut.vg) v(xfix.xdut.vint) @m.xfix.xdut.xcore.xsteer.xmps.msky130_fd_pr__pfet_01v8[id] @m.xfix.xdut.xcore.xsteer.xmns.msky130_fd_pr__nfet_01v8[id]
let tmax = 2e-9 * stepscale
tran $&tmax 14u 0 $&tmax
wrdata kick_tran v(q) v(xfix.xdut.vg) v(xfix.xdut.vint) @m.xfix.xdut.xcore.xsteer.xmps.msky130_fd_pr__pfet_01v8[id] @m.xfix.xdut.xcore.xsteer.xmns.msky130_fd_pr__nfet_01v8[id]
.endc
.end
