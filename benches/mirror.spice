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
* Raw currents and the input node; the post step takes each output
* against Is/10.
.control
set num_threads=1
let k = 0
foreach case 25e-9 5e-6
  let k = k + 1
  alter iin dc = $case
  op
  let source = i(vsrc)
  let sink = i(vsnk)
  let input = v(id)
  echo "input$&k = $case"
  echo "source_current$&k = $&source"
  echo "sink_current$&k = $&sink"
  echo "input_node$&k = $&input"
end
.endc
.end
