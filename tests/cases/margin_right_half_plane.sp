margin_right_half_plane -- phase margin of a loop with a right-half-plane pole
* =============================================================================
* margin_right_half_plane.sp  --  negative margin of an unstable loop
* =============================================================================

.include $ROOT/tests/cases/margin_loop.cir
.param gfirst=-1m rfirst=-100k

.control
set num_threads=1
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1e10
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1e10

let margin_voltage_ratio = -ac1.v(aout)/ac1.v(res)
let margin_load = -ac2.i(vinj)
let margin_current_ratio = -(margin_load - 1)/margin_load
.include $ROOT/benches/measure_phase_margin.inc
let crossover_khz = margin_crossover/1e3
echo crossover_khz = $&crossover_khz
echo margin_deg = $&margin_deg
.endc

.end
