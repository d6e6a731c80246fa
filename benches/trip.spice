* trip: comparator trip points at the 20 MOhm and 100 kOhm slopes
* ============================================================================
* trip.spice    trip point of each comparator against its threshold
* ============================================================================
* One sample a run; the sigma of a figure over the samples is the trip sigma.
* A trip figure is the input, less the threshold pin, when the comparator
* output crosses mid-supply, in mV, positive when the trip lies above the
* threshold; the window between the two trips widens by trip_h - trip_l.

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_comparator.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* VINT as each comparator sees it, through the integrator's output
* resistance. Each ramp starts 25 mV short of its threshold, crosses it
* at 1.25 mV/us (20 MOhm), returns, settles for 3 us and crosses again at
* 0.25 V/us (100 kOhm).
VRH     RHS    0      pwl(0 1.075 2u 1.075 42u 1.125 43u 1.075
+                         46u 1.075 46.2u 1.125 47u 1.125)
RRH     RHS    VINTH  1k
VRL     RLS    0      pwl(0 0.725 2u 0.725 42u 0.675 43u 0.725
+                         46u 0.725 46.2u 0.675 47u 0.675)
RRL     RLS    VINTL  1k

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XCH     VINTH  VH     R      NB PB VDD 0 goomho_comparator
XCL     VL     VINTL  S      NB PB VDD 0 goomho_comparator

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* each output drives one NOR input of the latch, a gate pair
XRP     RB     R      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN     RB     R      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP     SB     S      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN     SB     S      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Each output must start low and rise once in each ramp; rise=1 after the
* start of each ramp, so a missing edge fails the measurement.
* Halving the step limit to 5 ns moved the slow trips by 0.001 mV and the
* fast trips by 0.1 mV (tt, schematic).
.control
set num_threads=1
save v(vinth) v(vintl) v(vh) v(vl) v(r) v(s) v(vdd)
save v(xch.tail1) v(xch.out1) v(xch.tail2) v(xch.g) v(xch.d2)
save v(xcl.tail1) v(xcl.out1) v(xcl.tail2) v(xcl.g) v(xcl.d2)
tran 1n 47u 0 10n

meas tran vsupply avg v(vdd) from=1u to=2u
let vhalf = vsupply / 2
meas tran r_start find v(r) at=1.9u
meas tran s_start find v(s) at=1.9u
meas tran th_slow find v(vinth) when v(r)=$&vhalf rise=1 from=2u  to=42u
meas tran tl_slow find v(vintl) when v(s)=$&vhalf rise=1 from=2u  to=42u
meas tran th_fast find v(vinth) when v(r)=$&vhalf rise=1 from=46u to=47u
meas tran tl_fast find v(vintl) when v(s)=$&vhalf rise=1 from=46u to=47u
meas tran vh_pin  avg v(vh) from=1u to=2u
meas tran vl_pin  avg v(vl) from=1u to=2u

* both outputs low before the first ramp, else no trip is read
if r_start gt vhalf
  echo "error: comparator H output high before its ramp"
  quit 1
end
if s_start gt vhalf
  echo "error: comparator L output high before its ramp"
  quit 1
end

* operating point at the slow trip, where each comparator sits at balance:
* voltage across each tail, Vds of the input pair, Vsd of the loads, the
* level-shift sink and the second-stage mirror
meas tran h_tail1 find v(xch.tail1) when v(r)=$&vhalf rise=1 from=2u to=42u
meas tran h_out1  find v(xch.out1)  when v(r)=$&vhalf rise=1 from=2u to=42u
meas tran h_tail2 find v(xch.tail2) when v(r)=$&vhalf rise=1 from=2u to=42u
meas tran h_g     find v(xch.g)     when v(r)=$&vhalf rise=1 from=2u to=42u
meas tran h_d2    find v(xch.d2)    when v(r)=$&vhalf rise=1 from=2u to=42u
meas tran l_tail1 find v(xcl.tail1) when v(s)=$&vhalf rise=1 from=2u to=42u
meas tran l_out1  find v(xcl.out1)  when v(s)=$&vhalf rise=1 from=2u to=42u
meas tran l_tail2 find v(xcl.tail2) when v(s)=$&vhalf rise=1 from=2u to=42u
meas tran l_g     find v(xcl.g)     when v(s)=$&vhalf rise=1 from=2u to=42u
meas tran l_d2    find v(xcl.d2)    when v(s)=$&vhalf rise=1 from=2u to=42u
let h_tail_v      = h_tail1
let l_tail_v      = l_tail1
let h_pair_vds_v  = h_out1 - h_tail1
let l_pair_vds_v  = l_out1 - l_tail1
let h_load_vsd_v  = vsupply - h_out1
let l_load_vsd_v  = vsupply - l_out1
let h_tail2_v     = h_tail2
let l_tail2_v     = l_tail2
let h_shift_v     = h_g
let l_shift_v     = l_g
let h_mirror_vsg_v = vsupply - h_d2
let l_mirror_vsg_v = vsupply - l_d2
echo "h_tail_v = $&h_tail_v"
echo "l_tail_v = $&l_tail_v"
echo "h_pair_vds_v = $&h_pair_vds_v"
echo "l_pair_vds_v = $&l_pair_vds_v"
echo "h_load_vsd_v = $&h_load_vsd_v"
echo "l_load_vsd_v = $&l_load_vsd_v"
echo "h_tail2_v = $&h_tail2_v"
echo "l_tail2_v = $&l_tail2_v"
echo "h_shift_sink_v = $&h_shift_v"
echo "l_shift_sink_v = $&l_shift_v"
echo "h_mirror_vsg_v = $&h_mirror_vsg_v"
echo "l_mirror_vsg_v = $&l_mirror_vsg_v"

let trip_h_slow_mv = (th_slow - vh_pin) * 1e3
let trip_l_slow_mv = (tl_slow - vl_pin) * 1e3
let trip_h_fast_mv = (th_fast - vh_pin) * 1e3
let trip_l_fast_mv = (tl_fast - vl_pin) * 1e3
echo "trip_h_slow_mv = $&trip_h_slow_mv"
echo "trip_l_slow_mv = $&trip_l_slow_mv"
echo "trip_h_fast_mv = $&trip_h_fast_mv"
echo "trip_l_fast_mv = $&trip_l_fast_mv"
.endc
.end
