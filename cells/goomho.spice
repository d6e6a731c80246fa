* ============================================================================
* goomho.spice    resistance-to-period interface, top level
* ============================================================================
.subckt goomho VDD VSS VREF VH VL IBIAS SENSE Q QN READY

XBIAS   IBIAS NB PB VDD VSS goomho_bias
XVTOI   VREF SENSE SENSE ID NB PB VDD VSS goomho_vtoi
XCORE   ID VG VINT VH VL QN QN NB PB VDD VSS goomho_core

* window comparators
* H resets the latch above VH, L sets it below VL
XCOMPH  VINT VH R NB PB VDD VSS goomho_comparator
XCOMPL  VL VINT S NB PB VDD VSS goomho_comparator
XLATCH  S R HOLD Q QN VDD VSS goomho_latch

* supply-good detector: holds the latch reset until VDD is good
XGOOD   READY HOLD VDD VSS goomho_supply_good

* estimated wire loads
* schematic only: the extracted core carries its own
CWSENSE SENSE VSS 20f
CWVINT  VINT  VSS 20f
CWS     S     VSS 3f
CWR     R     VSS 3f
CWQN    QN    VSS 10f
CWNB    NB    VSS 20f
CWPB    PB    VSS 20f
CWHOLD  HOLD  VSS 5f
.ends goomho
