* =============================================================================
* measure_comparator_offset.inc  --  comparator offset search on its fixture
* =============================================================================

* The caller sets threshold_steps. The search spans +-80 mV, so the result
* lies within 80 mV/2^threshold_steps of the flip point.
op
let threshold_level = v(vdd)/2
let threshold_low = -80m
let threshold_high = 80m
let threshold_timestep = 0.1n
let threshold_stop = 32n
let threshold_read = 30n
set threshold_parameter = offset
set threshold_output = out
.include $ROOT/benches/measure_threshold.inc
