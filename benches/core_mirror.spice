* core_mirror: source and sink currents of the drawn core against Is/10
* ============================================================================
* core_mirror.spice    switched currents of goomho_core at 1 MOhm
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_core.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      {vdd}
RVDD    VSUP   VDD    10

* bias lines as goomho_bias makes them: a 100 nA diode each
IBN     VDD    NB     100n
XBN     NB     NB     0      0   sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP     PB     0      100n
XBP     PB     PB     VDD    VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

VHS     HS     0      1.1
RVH     HS     VH     1k
VLS     LS     0      0.7
RVL     LS     VL     1k

* Is at 1 MOhm (0.5 V / 1 MOhm), drawn from ID as the follower draws it
IS      ID     0      500n
* VG held at VCM, so the switched current is read in VVG
VVG     VG     0      0.9
* switch drives: DP high turns the source on, DN low turns the sink on;
* both start high (source on, sink dumped into VINT)
VDP     DP     0      {vdd}
VDN     DN     0      {vdd}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XCORE   ID VG VINT VH VL DP DN NB PB VDD 0 goomho_core

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Each error is the switched current in VVG against Is/10 = 50 nA, in
* percent; the worst is the one of larger size, with its sign.
.control
set num_threads=1
* source on, sink dumped into VINT
op
let source_error_pct = (i(vvg) / 50n - 1) * 100
echo "source_error_pct = $&source_error_pct"
set source_error = $&source_error_pct
* sink on, source dumped into VINT
alter vdp dc = 0
alter vdn dc = 0
op
let sink_error_pct = (-i(vvg) / 50n - 1) * 100
echo "sink_error_pct = $&sink_error_pct"
let worst_error_pct = sink_error_pct
if abs($source_error) > abs(sink_error_pct)
  let worst_error_pct = $source_error
end
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
