started_swapped -- the biased levels swapped between VBN and VBNC
* =============================================================================
* started_swapped.sp  --  bias start check on set levels
* =============================================================================

VDD    VDD  0    1.8
RDD    VDD  0    1k

.control
set num_threads=1
op
let started_vbn = 0.92
let started_vbnc = 0.67
let started_supply = v(vdd)
.include $ROOT/benches/measure_started.inc
echo started = $&started
.endc

.end
