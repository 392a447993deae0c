smallest_missing -- smallest size with no sizes given
* =============================================================================
* smallest_missing.sp  --  smallest size of an unset vector
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
.include $ROOT/benches/measure_smallest.inc
echo smallest_v = $&smallest_size
.endc

.end
