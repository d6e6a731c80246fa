* sensor_open: whole circuit with the sensor open
* ============================================================================
* sensor_open.spice    Q edges and supply current with SENSE open
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho.spice
.include ../cells/goomho_core.spice
.include goomho_fixture.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
* No sensor resistor: only its 5 pF stays on SENSE.
VSUP    VSUP   0      {vdd}
CSENSOR SENSE  0      5p

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XFIX    VSUP SENSE Q QN goomho_fixture
.include goomho_start.spice

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Edges are counted from 40 us to 440 us, longer than the half period at
* 20 MOhm, so a Q that still ran at the top of the range would move.
.control
set num_threads=1
save v(q) i(vsup)
tran 100n 440u 0 100n
wrdata sensor_open.txt v(q) i(vsup)
echo "settle_s = 40e-6"
.endc
.end
