* model_beside_good: a divider, for the model bench's side-by-side runs
* ============================================================================
* model_beside_good.spice    runs cleanly and prints one figure
* ============================================================================
V1      A      0      1
R1      A      B      1k
R2      B      0      1k
.control
set num_threads=1
op
echo "half_v = $&v(b)"
.endc
.end
