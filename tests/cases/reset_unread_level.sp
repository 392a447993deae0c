reset_unread_level -- short resets with one level left unread
* =============================================================================
* reset_unread_level.sp  --  residual with a level at its unread value
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
let reset_levels = vector(2)
let reset_levels[0] = 0.9012
let reset_levels[1] = 1e30
let reset_reference = 0.9
let reset_probe_charge = 11f
let reset_probe_step = -0.3
let reset_supply = 1.8
.include $ROOT/benches/measure_reset.inc
echo reset_residual_ff = $&reset_residual_ff
.endc

.end
