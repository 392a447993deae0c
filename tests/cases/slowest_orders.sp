slowest_orders -- largest duration in every order
* =============================================================================
* slowest_orders.sp  --  known largest of unequal durations
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op

compose slowest_times values 1.5e-6 3.25e-6
.include $ROOT/benches/measure_slowest.inc
let first_us = slowest_time*1e6
echo first_us = $&first_us

compose slowest_times values 3.25e-6 1.5e-6
.include $ROOT/benches/measure_slowest.inc
let second_us = slowest_time*1e6
echo second_us = $&second_us

compose slowest_times values 0.4e-9 2.5e-9 1.1e-9 0.3e-9 0.9e-9
.include $ROOT/benches/measure_slowest.inc
let middle_ns = slowest_time*1e9
echo middle_ns = $&middle_ns
.endc

.end
