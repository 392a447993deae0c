model_offset_inverted -- comparator offset search on an output of the wrong sense
* =============================================================================
* model_offset_inverted.sp  --  measure_comparator_offset.inc refuses
* =============================================================================

.param offset=0
Vdd  vdd 0 1.8
Vout out 0 {offset > 3.1m ? 0 : 1.8}

.control
let threshold_steps = 9
.include $ROOT/benches/measure_comparator_offset.inc
echo offset_v = $&threshold_value
.endc

.end
