comparator bench: decision time, sense and kickback at 1 mV
* =============================================================================
* comparator.sp  --  StrongARM decision time and sense at 1 mV
* =============================================================================

.option num_threads=1

* ---------------------------------------------------------------- supplies

Vdd   vdd 0 {vdd}
Vss   vss 0 0

* ---------------------------------------------------------------- clock
* 1 MHz, rising at 0.5, 1.5 and 2.5 us, 2 ns edges through 50 ohm into the
* driving buffer, as the sequencer's CMPCLK reaches the comparator in the core

Vclk  clksrc vss PULSE(0 {vdd} 500n 2n 2n 498n 1000n)
Rclk  clksrc clkin 50
Cclk  clkin vss 2p
Xclk  clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Cwire clk vss 10f

* ---------------------------------------------------------------- inputs
* INP steps -1, +1, -1 mV about the reference between decisions. Both inputs
* see the top plate's 1.35 pF through 1 kohm, so that kickback cancels and the
* latch alone sets the sense.

Vref  refsrc vss 0.9
Rinn  refsrc inn 1k
Cinn  inn vss 1.35p

Vinp  insrc vss PWL(0 0.899 1100n 0.899 1110n 0.901 2100n 0.901 2110n 0.899)
Rinp  insrc inp 1k
Cinp  inp vss 1.35p

* ---------------------------------------------------------------- comparator

Xdut  inp inn clk out vdd vss arccap_comparator
Xload out vss vss vdd vdd outbuf sky130_fd_sc_hd__buf_2

* second copy as in the core, for kickback: the top plate floats at the
* reference and INN is the reference with its 20 pF
Rref   refsrc ref 1k
Cref   ref vss 20p
Rfloat refsrc top 100Meg
Ctop   top vss 1.35p
Xkick  top ref clk kickout vdd vss arccap_comparator
Xkload kickout vss vss vdd vdd kickbuf sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- figures

.control
set num_threads=1
save v(clk) v(out) v(top) v(vdd) v(xdut.xp) @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
tran 0.1n 3000n

let supply = -1
meas tran supply find v(vdd) at=100n
let half = supply/2

* Clock edges start at 1 s and outputs at -1 s, so that a failed measure on
* either side gives a negative decision time, which measure_slowest refuses.
let t_clk_pos = 1
let t_out_pos = -1
let t_clk_neg = 1
let t_out_neg = -1
meas tran t_clk_pos when v(clk)=$&half rise=2
meas tran t_out_pos when v(out)=$&half rise=1 td=1400n
meas tran t_clk_neg when v(clk)=$&half rise=3
meas tran t_out_neg when v(out)=$&half fall=1 td=2400n
let decision_pos = t_out_pos - t_clk_pos
let decision_neg = t_out_neg - t_clk_neg
compose slowest_times values $&decision_pos $&decision_neg
.include $ROOT/benches/measure_slowest.inc
let decision_ns = slowest_time*1e9

* sense of the +1 and -1 mV decisions
* A failed find leaves -1 V. A low output can undershoot ground by a few uV,
* so the guard sits well below ground rather than at it.
let out_pos = -1
let out_neg = -1
meas tran out_pos find v(out) at=1900n
meas tran out_neg find v(out) at=2900n
let sense_pos_ok = out_pos gt half
let sense_neg_ok = (out_neg lt half)*(out_neg gt -0.5)

* kickback on the floating top plate
let top_before = -1
let top_high = -1
let top_low = 1e30
meas tran top_before find v(top) at=1490n
meas tran top_high max v(top) from=1490n to=1900n
meas tran top_low min v(top) from=1490n to=1900n
let kickback_mv = 1e3*max(top_high - top_before, top_before - top_low)

* integration noise at this temperature
let comparator_clock = v(clk)
let comparator_latch = v(xdut.xp)
let comparator_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let comparator_supply = supply
let comparator_celsius = $temp
let comparator_after = 1400n
.include $ROOT/benches/measure_comparator_noise.inc
let t_int_ns = comparator_integration*1e9
let gm_pair = comparator_pair_gm
let noise_mv = comparator_noise*1e3

echo decision_ns = $&decision_ns
echo sense_pos_ok = $&sense_pos_ok
echo sense_neg_ok = $&sense_neg_ok
echo kickback_mv = $&kickback_mv
echo t_int_ns = $&t_int_ns
echo gm_pair = $&gm_pair
echo noise_mv = $&noise_mv
.endc

.end
