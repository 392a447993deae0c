unity_below_one -- gain of 0.5 that never reaches 1
* =============================================================================
* unity_below_one.sp  --  unity-gain measure on a gain below 1
* =============================================================================

VIN    IN   0    dc 0 ac 1
EGAIN  MID  0    IN 0 0.5
RPOLE  MID  OUT  1k
CPOLE  OUT  0    1n

.control
set num_threads=1
ac dec 50 1 1e9
let unity_gain = v(out)/v(in)
.include $ROOT/benches/measure_unity.inc
let unity_khz = unity_frequency/1e3
echo unity_khz = $&unity_khz
.endc

.end
