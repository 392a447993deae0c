comparator bench: decision time, sense and kickback at 1 mV
* =============================================================================
* comparator.sp  --  StrongARM decision time and sense at 1 mV
* =============================================================================

.option num_threads=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

.tran 0.1n 3000n

* ---------------------------------------------------------------- figures

.meas tran t_clk_pos  when v(clk)='vdd/2' rise=2
.meas tran t_out_pos  when v(out)='vdd/2' rise=1 td=1400n
.meas tran t_clk_neg  when v(clk)='vdd/2' rise=3
.meas tran t_out_neg  when v(out)='vdd/2' fall=1 td=2400n
.meas tran out_pos    find v(out) at=1900n
.meas tran out_neg    find v(out) at=2900n

.meas tran top_before find v(top) at=1490n
.meas tran top_high   max  v(top) from=1490n to=1900n
.meas tran top_low    min  v(top) from=1490n to=1900n

.meas tran decision_ns  param='max(t_out_pos - t_clk_pos, t_out_neg - t_clk_neg) * 1e9'
.meas tran sense_pos_ok param='out_pos > vdd/2 ? 1 : 0'
.meas tran sense_neg_ok param='out_neg < vdd/2 ? 1 : 0'
.meas tran kickback_mv  param='max(top_high - top_before, top_before - top_low) * 1e3'


* integration-phase noise estimate, 4kT gamma / (gm Tint) with gamma = 1 at 27 C:
* ngspice devices are silent in transient, so this is a hand model fed with
* the input pair's gm halfway and the time for xp to fall 0.4 V from VDD
.save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
.meas tran t_int_end  when v(xdut.xp)='vdd - 0.4' fall=1 td=1400n
.meas tran t_int_ns   param='(t_int_end - t_clk_pos) * 1e9'
.meas tran gm_pair    find @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] when v(xdut.xp)='vdd - 0.2' fall=1 td=1400n
.meas tran noise_mv   param='sqrt(4 * 1.380649e-23 * 300.15 / (gm_pair * t_int_ns * 1e-9)) * 1e3'

.end
