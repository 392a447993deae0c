smallest_orders -- smallest size in every order
* =============================================================================
* smallest_orders.sp  --  known smallest of unequal sizes
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
compose smallest_sizes values 0.85 0.8
.include $ROOT/benches/measure_smallest.inc
echo first_v = $&smallest_size

compose smallest_sizes values 0.8 0.85
.include $ROOT/benches/measure_smallest.inc
echo second_v = $&smallest_size

compose smallest_sizes values 2.5 0.4 1.1 3.0 0.9
.include $ROOT/benches/measure_smallest.inc
echo middle_v = $&smallest_size
.endc

.end
