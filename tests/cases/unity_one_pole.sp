unity_one_pole -- one-pole gain of 1000 with its pole at 1 kHz
* =============================================================================
* unity_one_pole.sp  --  known unity-gain frequency of a one-pole gain
* =============================================================================

* |H| = 1000 / sqrt(1 + (f / 1 kHz)^2) crosses 1 at 999.9995 kHz
VIN    IN   0    dc 0 ac 1
EGAIN  MID  0    IN 0 1000
RPOLE  MID  OUT  1k
CPOLE  OUT  0    159.155n

.control
set num_threads=1
ac dec 50 1 1e9
let unity_gain = v(out)/v(in)
.include $ROOT/benches/measure_unity.inc
let unity_khz = unity_frequency/1e3
echo unity_khz = $&unity_khz
.endc

.end
