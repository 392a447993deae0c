swing_flat_bottom -- gain still near its peak at the lowest level
* =============================================================================
* swing_flat_bottom.sp  --  swing measure on a sweep that ends too early
* =============================================================================

VX     X    0    0
BOUT   OUT  0    v = 0.9 + 0.6*tanh(v(x)/0.6)

.control
set num_threads=1
dc vx -0.1 3 1m
let swing_level = v(out)
let swing_gain = db(deriv(v(out)))
.include $ROOT/benches/measure_swing.inc
echo swing_high_v = $&swing_high
echo swing_low_v = $&swing_low
.endc

.end
