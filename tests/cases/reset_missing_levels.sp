reset_missing_levels -- no short resets given
* =============================================================================
* reset_missing_levels.sp  --  residual of an unset vector
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
let reset_reference = 0.9
let reset_probe_charge = 11f
let reset_probe_step = -0.3
let reset_supply = 1.8
.include $ROOT/benches/measure_reset.inc
echo reset_residual_ff = $&reset_residual_ff
.endc

.end
