settle_first_order -- first-order steps of 1 us time constant
* =============================================================================
* settle_first_order.sp  --  known settling times of an RC step
* =============================================================================

* 1 V rise at 1 us, then a 0.5 V fall at 21 us, into 1 kohm and 1 nF
VSTEP  STEP  0  pwl(0 0 1u 0 1.001u 1 21u 1 21.001u 0.5)
RSTEP  STEP  OUT  1k
CLOAD  OUT   0    1n

* 2 mV for 1 us at 30 us into a second 1 us pole, added to the fall
VKICK  KICKIN  0  pwl(0 0 30u 0 30.001u 2m 31u 2m 31.001u 0)
RKICK  KICKIN  KICK  1k
CKICK  KICK    0     1n

.control
set num_threads=1
tran 2n 41u 0 2n

* rise to 1 mV: 1 us * ln(1 / 1m) = 6.908 us, a step of 1 V
let settle_wave = v(out)
let settle_start = 1u
let settle_end = 20.9u
let settle_band = 1m
.include $ROOT/benches/measure_settle.inc
let rise_us = settle_time*1e6
echo rise_us = $&rise_us
echo rise_size = $&settle_size

* fall to 0.1 mV: 1 us * ln(0.5 / 0.1m) = 8.517 us, a step of 0.5 V
let settle_start = 21u
let settle_end = 40.9u
let settle_band = 0.1m
.include $ROOT/benches/measure_settle.inc
let fall_us = settle_time*1e6
echo fall_us = $&fall_us
echo fall_size = $&settle_size

* the kick leaves the band last: 31 us + 1 us * ln(2m * (1 - 1/e) / 0.1m) - 21 us
let settle_wave = v(out) + v(kick)
.include $ROOT/benches/measure_settle.inc
let kick_us = settle_time*1e6
echo kick_us = $&kick_us
.endc

.end
