reset_first_small -- two short resets against a settled one
* =============================================================================
* reset_first_small.sp  --  known worst charge of two short resets
* =============================================================================

* RES reads 0.9 V after the settled reset and 0.9012 then 0.8970 V after the short
* ones. 11 fC moves RES by -0.3 V, so C2 is 36.67 fF. The worst is 3 mV on
* 36.67 fF at 1.8 V: 61.11 aC, or 0.06111 fF, in either order.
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
let reset_probe_step = -0.3
let reset_supply = 1.8
.include $ROOT/benches/measure_reset.inc
echo reset_residual_ff = $&reset_residual_ff
.endc

.end
