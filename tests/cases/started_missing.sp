started_missing -- the check called without its supply level
* =============================================================================
* started_missing.sp  --  bias start check on set levels
* =============================================================================

VDD    VDD  0    1.8
RDD    VDD  0    1k

.control
set num_threads=1
op
let started_vbn = 0.67
let started_vbnc = 0.92
.include $ROOT/benches/measure_started.inc
echo started = $&started
.endc

.end
