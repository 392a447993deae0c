slowest_missing -- largest duration with no durations given
* =============================================================================
* slowest_missing.sp  --  largest duration of an unset vector
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
.include $ROOT/benches/measure_slowest.inc
let slowest_ns = slowest_time*1e9
echo slowest_ns = $&slowest_ns
.endc

.end
