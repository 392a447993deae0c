swing_falling -- output that falls along the sweep
* =============================================================================
* swing_falling.sp  --  swing measure on an inverting transfer
* =============================================================================

VX     X    0    0
BOUT   OUT  0    v = 0.9 - 0.6*tanh(v(x)/0.6)

.control
set num_threads=1
dc vx -3 3 1m
let swing_level = v(out)
let swing_gain = db(abs(deriv(v(out))))
.include $ROOT/benches/measure_swing.inc
echo swing_high_v = $&swing_high
echo swing_low_v = $&swing_low
.endc

.end
