unity_missing_gain -- unity-gain measure called without its gain
* =============================================================================
* unity_missing_gain.sp  --  unity-gain measure with no gain vector
* =============================================================================

VIN    IN   0    dc 0 ac 1
EGAIN  OUT  0    IN 0 1000
RLOAD  OUT  0    1k

.control
set num_threads=1
ac dec 50 1 1e9
.include $ROOT/benches/measure_unity.inc
let unity_khz = unity_frequency/1e3
echo unity_khz = $&unity_khz
.endc

.end
