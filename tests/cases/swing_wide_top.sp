swing_wide_top -- tanh output with upper scale 0.6 V and lower scale 0.4 V
* =============================================================================
* swing_wide_top.sp  --  known 6 dB ends of an uneven tanh transfer
* =============================================================================

* Above 0 the output is 0.9 + 0.6 tanh(x / 0.6), below 0.9 + 0.4 tanh(x / 0.4),
* so the gain is 1 at x = 0 and falls 6 dB where tanh u = sqrt(1 - 10^-0.3):
* upper end 0.9 + 0.6 * 0.706270, lower end 0.9 - 0.4 * 0.706270.
VX     X    0    0
BOUT   OUT  0    v = 0.9 + (v(x) > 0 ? 0.6*tanh(v(x)/0.6) : 0.4*tanh(v(x)/0.4))

.control
set num_threads=1
dc vx -3 3 1m
let swing_level = v(out)
let swing_gain = db(deriv(v(out)))
.include $ROOT/benches/measure_swing.inc
echo swing_high_v = $&swing_high
echo swing_low_v = $&swing_low
.endc

.end
