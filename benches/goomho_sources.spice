* ============================================================================
* goomho_sources.spice    bench sources and master bias for block decks
* ============================================================================
VSUP    VSUP   0      {vdd}
RVDD    VSUP   VDD    10
IBIAS   0      IBIAS  100n
RIBIAS  IBIAS  0      1G
CIBIAS  IBIAS  0      1p
XBIAS   IBIAS NB PB VDD 0 goomho_bias

VREFS   REFS   0      0.5
RREF    REFS   VREF   1k
CREF    VREF   0      2p
VHS     HS     0      1.1
RVH     HS     VH     1k
CVH     VH     0      2p
VLS     LS     0      0.7
RVL     LS     VL     1k
CVL     VL     0      2p
