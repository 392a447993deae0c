saturation_missing_list -- saturation measure called without its device list
* =============================================================================
* saturation_missing_list.sp  --  saturation measure with no device list
* =============================================================================

.model nlevel1 nmos level=1 vto=0.5 kp=100u
VG1    G1   0    0.8
VD1    D1   0    1.0
M1     D1   G1   0    0    nlevel1 w=2u l=1u

.control
set num_threads=1
op
.include $ROOT/benches/measure_saturation.inc
let saturation_mv = saturation_min*1e3
echo saturation_mv = $&saturation_mv
.endc

.end
