saturation_unknown_device -- a listed device that the circuit does not hold
* =============================================================================
* saturation_unknown_device.sp  --  saturation measure on a wrong name
* =============================================================================

.model nlevel1 nmos level=1 vto=0.5 kp=100u
VG1    G1   0    0.8
VD1    D1   0    1.0
M1     D1   G1   0    0    nlevel1 w=2u l=1u

.control
set num_threads=1
op
set saturation_devices = ( m1 m9 )
.include $ROOT/benches/measure_saturation.inc
let saturation_mv = saturation_min*1e3
echo saturation_mv = $&saturation_mv
.endc

.end
