model_comparator -- comparator offset for the model
* =============================================================================
* model_comparator.sp  --  StrongARM offset by a shorter bisection
* =============================================================================

.option num_threads=1
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/comparator_fixture.inc

.control
set num_threads=1

* Nine steps leave the flip point within 0.16 mV, against 0.02 mV for the
* twelve of the offset bench.
let threshold_steps = 9
.include $ROOT/benches/measure_comparator_offset.inc
if $threshold_ok
  echo comparator_offset_v = $&threshold_value
else
  quit 1
end
.endc

.end
