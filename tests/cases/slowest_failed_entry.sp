slowest_failed_entry -- largest duration with a failed measure among them
* =============================================================================
* slowest_failed_entry.sp  --  largest duration with a -1 entry
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
compose slowest_times values 2e-9 -1 1e-9
.include $ROOT/benches/measure_slowest.inc
let slowest_ns = slowest_time*1e9
echo slowest_ns = $&slowest_ns
.endc

.end
