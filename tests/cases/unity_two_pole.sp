unity_two_pole -- gain of 100 with poles at 10 kHz and 100 kHz
* =============================================================================
* unity_two_pole.sp  --  known unity-gain frequency of a two-pole gain
* =============================================================================

* |H| = 100 / sqrt((1 + (f / 10 kHz)^2) (1 + (f / 100 kHz)^2)) crosses 1 at
* 308.3 kHz, well below the 1 MHz of its gain-bandwidth product
VIN    IN   0    dc 0 ac 1
EGAIN  A    0    IN 0 100
RONE   A    B    1k
CONE   B    0    15.9155n
EBUF   C    0    B 0 1
RTWO   C    OUT  1k
CTWO   OUT  0    1.59155n

.control
set num_threads=1
ac dec 50 1 1e9
let unity_gain = v(out)/v(in)
.include $ROOT/benches/measure_unity.inc
let unity_khz = unity_frequency/1e3
echo unity_khz = $&unity_khz
.endc

.end
