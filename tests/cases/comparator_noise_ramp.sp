comparator_noise_ramp -- comparator noise estimate from drawn waves
* =============================================================================
* comparator_noise_ramp.sp  --  known comparator noise estimate
* =============================================================================

* Clock rises through 0.9 V at 10 ns. The latch node falls 0.9 V/ns from
* 10.5 ns, so it is 0.2 V down at 10.7222 ns and 0.4 V down at 10.9444 ns
* (Tint 0.9444 ns). The gm wave rises 100 uS/ns from 10.5 ns, so it reads
* 22.22 uS halfway. A gm read at the clock edge or a Tint from the wrong edge
* gives another figure.
VCLOCK  CLOCK  0  pwl(0 0 9.9n 0 10.1n 1.8)
RCLOCK  CLOCK  0  1k
VLATCH  LATCH  0  pwl(0 1.8 10.5n 1.8 12.5n 0)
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
