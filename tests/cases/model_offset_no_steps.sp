model_offset_no_steps -- comparator offset search with no step count
* =============================================================================
* model_offset_no_steps.sp  --  measure_comparator_offset.inc refuses
* =============================================================================

.param offset=0
Vdd  vdd 0 1.8
Vout out 0 {offset > 3.1m ? 1.8 : 0}

.control
.include $ROOT/benches/measure_comparator_offset.inc
echo offset_v = $&threshold_value
.endc

.end
