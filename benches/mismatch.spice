* mismatch: block figures that set the untrimmed period gain
* ============================================================================
* mismatch.spice    V(SENSE), mirror ratios, trip points and Cf
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_integrator.spice
.include ../cells/goomho_comparator.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

* ---------------------------------------------------------------------------
* DUT: V-to-I and mirror at 1 MOhm
* ---------------------------------------------------------------------------
XVTOI   VREF SENSE SENSE ID NB PB VDD 0 goomho_vtoi
RSENSOR SENSE  0      1meg
CSENSOR SENSE  0      5p
XMIRROR ID ISRC ISNK NB PB VDD 0 goomho_mirror
VSRC    ISRC   0      0.9
VSNK    ISNK   0      0.9

* ---------------------------------------------------------------------------
* DUT: comparators, each input swept apart
* ---------------------------------------------------------------------------
* Each output carries one latch input as a plain gate load; a whole latch
* would flip inside the sweep and stall it.
* slow ramps through the thresholds at 1 mV/us, near the 20 MOhm slope
VINTH   VINTH  0      pwl(0 1.07 2u 1.07 62u 1.13)
VINTL   VINTL  0      pwl(0 0.73 2u 0.73 62u 0.67)
XCH     VINTH VH R NB PB VDD 0 goomho_comparator
XCL     VL VINTL S NB PB VDD 0 goomho_comparator
XRP     RB     R      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN     RB     R      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP     SB     S      VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN     SB     S      0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* DUT: integrator, Cf read as the imaginary part of its feedback admittance
* ---------------------------------------------------------------------------
XINT    VG VINT VINT VH VL NB PB VDD 0 goomho_integrator
RDC     VINT   VG     100G
IAC     0      VG     dc 0 ac 1

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let sense = v(sense)
let ratio_src = i(vsrc) / (v(sense) / 1e6 / 10)
let ratio_snk = -i(vsnk) / (v(sense) / 1e6 / 10)
echo "sense_v = $&sense"
echo "ratio_source = $&ratio_src"
echo "ratio_sink = $&ratio_snk"

tran 20n 62u 0 20n
meas tran time_h when v(r) = 0.8 rise = 1 from = 2u
meas tran time_l when v(s) = 0.8 rise = 1 from = 2u
let trip_h = 1.07 + 1e3 * (time_h - 2e-6)
let trip_l = 0.73 - 1e3 * (time_l - 2e-6)
echo "trip_h_v = $&trip_h"
echo "trip_l_v = $&trip_l"

ac lin 1 1k 1k
let admittance = -1 / v(vint)
let cf = imag(admittance) / (2 * pi * 1e3)
echo "cf_f = $&cf"
.endc
.end
