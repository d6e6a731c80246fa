* model_beside_bad: a deck whose simulation fails
* ============================================================================
* model_beside_bad.spice    a transient on an undefined model
* ============================================================================
V1      A      0      1
D1      A      0      no_such_diode
.control
set num_threads=1
tran 1n 10n
.endc
.end
