leakage_first_small -- leak of 1 nA, then -2 nA, through 1 Gohm
* =============================================================================
* leakage_first_small.sp  --  known worst leaked charge of two conditions
* =============================================================================

* The worst is 2 nA for 6 us at 1.8 V: 12 fC, or 6.667 fF, in either order.
VTEST  TEST  0    1
RTEST  TEST  SUM  1G
VSUM   SUM   0    0

.control
set num_threads=1
op
let leak_first = i(vsum)
set leak_first = $&leak_first
alter @vtest[dc] = -2
op
let leak_second = i(vsum)
set leak_second = $&leak_second
* element by element, because compose reads "1e-9 -2e-9" as one difference
let leakage_currents = vector(2)
let leakage_currents[0] = $leak_first
let leakage_currents[1] = $leak_second
let leakage_time = 6u
let leakage_supply = 1.8
.include $ROOT/benches/measure_leakage.inc
echo leakage_ff = $&leakage_ff
.endc

.end
