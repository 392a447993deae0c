swing_missing_gain -- swing measure called without its gain
* =============================================================================
* swing_missing_gain.sp  --  swing measure with no gain vector
* =============================================================================

VX     X    0    0
BOUT   OUT  0    v = 0.9 + 0.6*tanh(v(x)/0.6)

.control
set num_threads=1
dc vx -3 3 1m
let swing_level = v(out)
.include $ROOT/benches/measure_swing.inc
echo swing_high_v = $&swing_high
echo swing_low_v = $&swing_low
.endc

.end
