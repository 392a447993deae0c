started_live -- a mirror at its biased levels
* =============================================================================
* started_live.sp  --  bias start check on set levels
* =============================================================================

VDD    VDD  0    1.8
RDD    VDD  0    1k

.control
set num_threads=1
op
let started_vbn = 0.67
let started_vbnc = 0.92
let started_supply = v(vdd)
.include $ROOT/benches/measure_started.inc
echo started = $&started
.endc

.end
