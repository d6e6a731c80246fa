* mirror: ratio error from 25 nA to 5 uA input
* ============================================================================
* mirror.spice    source and sink ratio error, 25 nA to 5 uA
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_mirror.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* input drawn as the follower would; outputs held at VG
IIN     ID     0      5u
VSRC    ISRC   0      0.9
VSNK    ISNK   0      0.9

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Ratio error is each output against Is/10, in percent.
.control
set num_threads=1
foreach case 25n 5u
  alter iin dc = $case
  op
  let source_pct = (i(vsrc) / ($case / 10) - 1) * 100
  let sink_pct = (-i(vsnk) / ($case / 10) - 1) * 100
  let headroom = v(id)
  echo "source_pct_$case = $&source_pct"
  echo "sink_pct_$case = $&sink_pct"
  echo "input_node_v_$case = $&headroom"
end
.endc
.end
