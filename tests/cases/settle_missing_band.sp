settle_missing_band -- settling measure called without its band
* =============================================================================
* settle_missing_band.sp  --  settling measure with no band set
* =============================================================================

VSTEP  STEP  0  pwl(0 0 1u 0 1.001u 1)
RSTEP  STEP  OUT  1k
CLOAD  OUT   0    1n

.control
set num_threads=1
tran 2n 21u 0 2n
let settle_wave = v(out)
let settle_start = 1u
let settle_end = 20.9u
.include $ROOT/benches/measure_settle.inc
let settle_us = settle_time*1e6
echo settle_us = $&settle_us
.endc

.end
