* goomho_vtoi block bench: error, current, slew, start-up
* ============================================================================
* vtoi.spice    V-to-I buffer: error, current, slew and start-up
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_bias.spice
.include ../cells/goomho_mirror.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vref=0.5 ibias=100n
.param tramp=10u

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
* shared references, each pin through its own source impedance
Vref  vref_s 0 {vref}
Vsup  vdd_s  0 {vdd}

* ----------------------------------------------------------------------------
* DUT: A at 100 kOhm and B at 20 MOhm, DC supply
* ----------------------------------------------------------------------------
RsupA vdd_s vdd_a 10
VmeasA vdd_a vdd_da 0
IbA   0 ib_a {ibias}
RibA  ib_a 0 1G
CibA  ib_a 0 1p
XBA   ib_a nb_a pb_a vdd_a 0 goomho_bias
RrefA vref_s vref_a 1k
CrefA vref_a 0 2p
XA    vref_a sense_a sense_a id_a nb_a pb_a vdd_da 0 goomho_vtoi
XLA   id_a vg_a vg_a nb_a pb_a vdd_a 0 goomho_mirror
VGA   vg_a 0 0.9
RsA   sense_a 0 100k
CsA   sense_a 0 5p

RsupB vdd_s vdd_b 10
IbB   0 ib_b {ibias}
RibB  ib_b 0 1G
CibB  ib_b 0 1p
XBB   ib_b nb_b pb_b vdd_b 0 goomho_bias
RrefB vref_s vref_b 1k
CrefB vref_b 0 2p
XB    vref_b sense_b sense_b id_b nb_b pb_b vdd_b 0 goomho_vtoi
XLB   id_b vg_b vg_b nb_b pb_b vdd_b 0 goomho_mirror
VGB   vg_b 0 0.9
RsB   sense_b 0 20meg
CsB   sense_b 0 5p

* ----------------------------------------------------------------------------
* DUT: S, start-up at 1 MOhm; supply and IBIAS ramp together from zero
* ----------------------------------------------------------------------------
VsupS vdd_rs 0 pwl(0 0 {tramp} {vdd})
RsupS vdd_rs vdd_s2 10
IbS   0 ib_s pwl(0 0 {tramp} {ibias})
RibS  ib_s 0 1G
CibS  ib_s 0 1p
XBS   ib_s nb_s pb_s vdd_s2 0 goomho_bias
RrefS vref_s vref_c 1k
CrefS vref_c 0 2p
XS    vref_c sense_s sense_s id_s nb_s pb_s vdd_s2 0 goomho_vtoi
XLS   id_s vg_s vg_s nb_s pb_s vdd_s2 0 goomho_mirror
VGS   vg_s 0 0.9
RsS   sense_s 0 1meg
CsS   sense_s 0 5p

* ----------------------------------------------------------------------------
* DUT: W, slew at 1 MOhm; VREF steps from 0.2 V to 0.5 V at 60 us
* ----------------------------------------------------------------------------
VrefW vref_ws 0 pwl(0 0.2 60u 0.2 60.01u {vref})
RsupW vdd_s vdd_w 10
IbW   0 ib_w {ibias}
RibW  ib_w 0 1G
CibW  ib_w 0 1p
XBW   ib_w nb_w pb_w vdd_w 0 goomho_bias
RrefW vref_ws vref_w 1k
CrefW vref_w 0 2p
XW    vref_w sense_w sense_w id_w nb_w pb_w vdd_w 0 goomho_vtoi
XLW   id_w vg_w vg_w nb_w pb_w vdd_w 0 goomho_mirror
VGW   vg_w 0 0.9
RsW   sense_w 0 1meg
CsW   sense_w 0 5p

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(sense_a) v(sense_b) v(sense_s) v(sense_w) v(xw.g) i(vmeasa)
op
let sense_a = v(sense_a)
let sense_b = v(sense_b)
echo "sense_100k_v = $&sense_a"
echo "sense_20m_v = $&sense_b"

* VDD current of the 100 kOhm buffer; Is comes from the mirror's own supply
tran 0.1u 200u 0 0.2u
wrdata vtoi_tran i(vmeasa) v(xw.g) v(sense_s)
.endc
.end
