model_offset_known -- comparator offset search on a comparator that flips at 3.1 mV
* =============================================================================
* model_offset_known.sp  --  known answer of measure_comparator_offset.inc
* =============================================================================

.param offset=0
Vdd  vdd 0 1.8
Vout out 0 {offset > 3.1m ? 1.8 : 0}

.control
let threshold_steps = 9
.include $ROOT/benches/measure_comparator_offset.inc
echo offset_v = $&threshold_value
.endc

.end
