leakage_missing_time -- leakage measure called without its hold time
* =============================================================================
* leakage_missing_time.sp  --  leakage measure with no hold time
* =============================================================================

VTEST  TEST  0    1
RTEST  TEST  SUM  1G
VSUM   SUM   0    0

.control
set num_threads=1
op
let leak_first = i(vsum)
set leak_first = $&leak_first
let leakage_currents = vector(2)
let leakage_currents[0] = $leak_first
let leakage_currents[1] = $leak_first
let leakage_supply = 1.8
.include $ROOT/benches/measure_leakage.inc
echo leakage_ff = $&leakage_ff
.endc

.end
