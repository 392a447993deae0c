threshold_known -- bisection on a step of known threshold
* =============================================================================
* threshold_known.sp  --  known input where an output rises
* =============================================================================

* OUT is high above 12.3 mV and LOW above -7.7 mV. The search over -80 to
* 80 mV in 14 steps must land within 160 mV / 2^14 of each.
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
set threshold_output = out
.include $ROOT/benches/measure_threshold.inc
let threshold_mv = threshold_value*1e3
echo threshold_mv = $&threshold_mv

set threshold_output = low
.include $ROOT/benches/measure_threshold.inc
let negative_mv = threshold_value*1e3
echo negative_mv = $&negative_mv
.endc

.end
