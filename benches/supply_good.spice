* supply_good: supply-good detector alone on a slow supply ramp
* ============================================================================
* supply_good.spice    release, hold and current of the supply-good detector
* ============================================================================

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include ../cells/goomho_supply_good.spice
.include ../cells/goomho_latch.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* 1 V/ms up and down, with 0.3 ms at the corner's supply for the current;
* the detector's nodes settle within a few microseconds, so the thresholds
* read here are static
.param rate = 1k
.param t_flat = {vdd / rate}
.param t_top = {t_flat + 0.3m}
.param t_peak = {t_top + 0.01m + (1.98 - vdd) / rate}
.param t_end = {t_peak + 1.98 / rate}
.csparam t_flat = {t_flat}
.csparam t_top = {t_top}
.csparam t_end = {t_end}

* ---------------------------------------------------------------------------
* Force
* ---------------------------------------------------------------------------
VSUP    VSUP   0      pwl(0 0 {t_flat} {vdd} {t_top} {vdd} {t_peak} 1.98 {t_end} 0)
RVDD    VSUP   VDD    10

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
XGOOD   READY HOLD VDD 0 goomho_supply_good

* loads as in the macro: the latch's hold input, READY's pin load and the
* counter's input inverter
XLATCH  0 0 HOLD Q QN VDD 0 goomho_latch
CWHOLD  HOLD   0      5f
CQ      Q      0      20f
CQN     QN     0      20f
CREADY  READY  0      20f
XRP     RC     READY  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN     RC     READY  0      0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(ready) i(vsup)
tran 1u $&t_end 0 1u
wrdata supply_good.txt v(vdd) v(ready) i(vsup)
echo "flat_start_s = $&t_flat"
echo "flat_end_s = $&t_top"
.endc
.end
