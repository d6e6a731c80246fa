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
wrdata trip_tran v(vinth) v(vintl) v(vh) v(vl) v(r) v(s) v(vdd) v(xch.tail1) v(xch.out1) v(xch.tail2) v(xch.g) v(xch.d2) v(xcl.tail1) v(xcl.out1) v(xcl.tail2) v(xcl.g) v(xcl.d2)
.endc
.end
