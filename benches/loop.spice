* loop: Tian loop gain of the V-to-I loop and the integrator
* ============================================================================
* loop.spice    Tian loop gain of V-to-I at 100k, 20M and integrator
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_bias.spice
.include ../cells/goomho_vtoi.spice
.include ../cells/goomho_mirror.spice
.include ../cells/goomho_steer.spice
.include ../cells/goomho_integrator.spice
.include ../cells/goomho_comparator.spice
.include ../cells/goomho_latch.spice

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
.include goomho_sources.spice

VCM     CM     0      0.9

* ---------------------------------------------------------------------------
* DUT: V-to-I at 100 kOhm and 20 MOhm
* ---------------------------------------------------------------------------
* Each loop is broken between SENSE and FB; the mirror is the drain load.
XVA     VREF FBA SENSEA IDA NB PB VDD 0 goomho_vtoi
RSA     SENSEA 0 100k
CSA     SENSEA 0 5p
XMA     IDA CM CM NB PB VDD 0 goomho_mirror
VPA     FBA    SENSEA dc 0 ac 1
IPA     0      FBA    dc 0 ac 0

XVB     VREF FBB SENSEB IDB NB PB VDD 0 goomho_vtoi
RSB     SENSEB 0 20meg
CSB     SENSEB 0 5p
XMB     IDB CM CM NB PB VDD 0 goomho_mirror
VPB     FBB    SENSEB dc 0 ac 1
IPB     0      FBB    dc 0 ac 0

* ---------------------------------------------------------------------------
* DUT: integrator
* ---------------------------------------------------------------------------
* Broken between VINT and VCF, with both comparators and the latch on VINT
* and both switches open on VG. The 100 GOhm resistor gives the loop a
* DC point and sits four decades below the crossover.
XINT    VG VINT VCF VH VL NB PB VDD 0 goomho_integrator
RDC     VINT   VG     100G
XCH     VINT VH R NB PB VDD 0 goomho_comparator
XCL     VL VINT S NB PB VDD 0 goomho_comparator
* hold input low: the latch runs as in the macro with VDD good
XLAT    S R 0 Q QN VDD 0 goomho_latch
XSTEER  ISRC ISNK VG VG VINT 0 VDD VDD 0 goomho_steer
XMC     IDC ISRC ISNK NB PB VDD 0 goomho_mirror
IDC     IDC    0      5u
VPC     VCF    VINT   dc 0 ac 1
IPC     0      VCF    dc 0 ac 0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(fba) i(vpa) v(fbb) i(vpb) v(vcf) i(vpc)
ac dec 40 10 1g
wrdata tian_vtoi_100k_voltage.txt v(fba) i(vpa)
wrdata tian_vtoi_20m_voltage.txt v(fbb) i(vpb)
wrdata tian_integrator_voltage.txt v(vcf) i(vpc)
alter vpa acmag=0
alter vpb acmag=0
alter vpc acmag=0
alter ipa acmag=1
alter ipb acmag=1
alter ipc acmag=1
ac dec 40 10 1g
wrdata tian_vtoi_100k_current.txt v(fba) i(vpa)
wrdata tian_vtoi_20m_current.txt v(fbb) i(vpb)
wrdata tian_integrator_current.txt v(vcf) i(vpc)
.endc
.end
