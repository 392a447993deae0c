reset_missing_probe -- short resets with no probe step
* =============================================================================
* reset_missing_probe.sp  --  residual with a probe step of zero
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
let reset_levels = vector(2)
let reset_levels[0] = 0.9012
let reset_levels[1] = 0.8970
let reset_reference = 0.9
let reset_probe_charge = 11f
let reset_probe_step = 0
let reset_supply = 1.8
.include $ROOT/benches/measure_reset.inc
echo reset_residual_ff = $&reset_residual_ff
.endc

.end
