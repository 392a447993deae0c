saturation_pmos -- the PMOS has the smallest margin
* =============================================================================
* saturation_pmos.sp  --  known smallest margin on a PMOS
* =============================================================================

* Vdsat is Vgs - Vto for the level-1 model. Margins: m1 0.7 V, m2 0.2 V,
* m3 (PMOS, Vsg 1.2 V) 0.1 V, so m3 is the smallest.
.model nlevel1 nmos level=1 vto=0.5 kp=100u
.model plevel1 pmos level=1 vto=-0.5 kp=50u
VDD    VDD  0    1.8
VG1    G1   0    0.8
VD1    D1   0    1.0
M1     D1   G1   0    0    nlevel1 w=2u l=1u
VG2    G2   0    0.9
VD2    D2   0    0.6
M2     D2   G2   0    0    nlevel1 w=2u l=1u
VG3    G3   0    0.6
VD3    D3   0    1.0
M3     D3   G3   VDD  VDD  plevel1 w=2u l=1u

.control
set num_threads=1
op
set saturation_devices = ( m2 m1 m3 )
.include $ROOT/benches/measure_saturation.inc
let saturation_mv = saturation_min*1e3
echo saturation_device: $saturation_device
echo saturation_mv = $&saturation_mv
.endc

.end
