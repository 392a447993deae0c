leakage_missing_currents -- leakage measure called without its currents
* =============================================================================
* leakage_missing_currents.sp  --  leakage measure with no currents
* =============================================================================

VTEST  TEST  0    1
RTEST  TEST  SUM  1G
VSUM   SUM   0    0

.control
set num_threads=1
op
let leakage_time = 6u
let leakage_supply = 1.8
.include $ROOT/benches/measure_leakage.inc
echo leakage_ff = $&leakage_ff
.endc

.end
