unity_never_falls -- flat gain of 10 up to the end of the sweep
* =============================================================================
* unity_never_falls.sp  --  unity-gain measure on a gain that stays above 1
* =============================================================================

VIN    IN   0    dc 0 ac 1
EGAIN  OUT  0    IN 0 10
RLOAD  OUT  0    1k

.control
set num_threads=1
ac dec 50 1 1e9
let unity_gain = v(out)/v(in)
.include $ROOT/benches/measure_unity.inc
let unity_khz = unity_frequency/1e3
echo unity_khz = $&unity_khz
.endc

.end
