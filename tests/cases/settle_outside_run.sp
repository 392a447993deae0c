settle_outside_run -- settling measure read after the end of the run
* =============================================================================
* settle_outside_run.sp  --  settling measure read past the run
* =============================================================================

VSTEP  STEP  0  pwl(0 0 1u 0 1.001u 1)
RSTEP  STEP  OUT  1k
CLOAD  OUT   0    1n

.control
set num_threads=1
tran 2n 21u 0 2n
let settle_wave = v(out)
let settle_start = 1u
let settle_end = 25u
let settle_band = 1m
.include $ROOT/benches/measure_settle.inc
let settle_us = settle_time*1e6
echo settle_us = $&settle_us
.endc

.end
