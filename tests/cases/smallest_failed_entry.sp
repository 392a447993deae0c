smallest_failed_entry -- smallest size with a failed measure among them
* =============================================================================
* smallest_failed_entry.sp  --  smallest size with a -1 entry
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
compose smallest_sizes values 0.8 -1 0.9
.include $ROOT/benches/measure_smallest.inc
echo smallest_v = $&smallest_size
.endc

.end
