threshold_missing -- bisection without its output node
* =============================================================================
* threshold_missing.sp  --  search with no output named
* =============================================================================

.param offset=0
VIN   IN   0  {offset}
RIN   IN   0  1k
BOUT  OUT  0  V = v(in) > 12.3m ? 1.8 : 0
ROUT  OUT  0  1k
BLOW  LOW  0  V = v(in) > -7.7m ? 1.8 : 0
RLOW  LOW  0  1k

.control
set num_threads=1
let threshold_low = -80m
let threshold_high = 80m
let threshold_steps = 14
let threshold_timestep = 1n
let threshold_stop = 20n
let threshold_read = 10n
let threshold_level = 0.9
set threshold_parameter = offset
.include $ROOT/benches/measure_threshold.inc
let threshold_mv = threshold_value*1e3
echo threshold_mv = $&threshold_mv
.endc

.end
