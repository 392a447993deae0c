comparator_noise_no_fall -- comparator noise estimate with a latch that never falls
* =============================================================================
* comparator_noise_no_fall.sp  --  comparator noise with a stuck latch node
* =============================================================================

VCLOCK  CLOCK  0  pwl(0 0 9.9n 0 10.1n 1.8)
RCLOCK  CLOCK  0  1k
VLATCH  LATCH  0  1.8
RLATCH  LATCH  0  1k
VGM     GM     0  pwl(0 0 10.5n 0 12.5n 200u)
RGM     GM     0  1k

.control
set num_threads=1
tran 1p 20n
let comparator_clock = v(clock)
let comparator_latch = v(latch)
let comparator_gm = v(gm)
let comparator_supply = 1.8
let comparator_celsius = 85
let comparator_after = 1n
.include $ROOT/benches/measure_comparator_noise.inc
let integration_ns = comparator_integration*1e9
let gm_us = comparator_pair_gm*1e6
let noise_mv = comparator_noise*1e3
echo integration_ns = $&integration_ns
echo gm_us = $&gm_us
echo noise_mv = $&noise_mv
.endc

.end
