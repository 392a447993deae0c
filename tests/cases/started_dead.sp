started_dead -- a mirror held off: VBN at VDD, VBNC near 0 V
* =============================================================================
* started_dead.sp  --  bias start check on set levels
* =============================================================================

VDD    VDD  0    1.8
RDD    VDD  0    1k

.control
set num_threads=1
op
let started_vbn = 1.8
let started_vbnc = 0.07
let started_supply = v(vdd)
.include $ROOT/benches/measure_started.inc
echo started = $&started
.endc

.end
