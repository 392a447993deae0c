comparator_offset -- StrongARM input offset by bisection
* =============================================================================
* comparator_offset.sp  --  comparator offset under mismatch
* =============================================================================

* Offset limit, from the overlap of the two ranges
*
* The coarse search leaves a residue within +-0.5 Cu and the fine range spans
* +-1 Cu, which leaves 64 fine codes on each side, VDD/8 on RES and on TOP
* (212 mV at 1.7 V). A static comparator offset Vos moves every coarse
* threshold by Vos on RES, so the residue window moves by Vos. The fine
* decisions see the same Vos, so F still ends within 64 to 191 and the code
* only gains a constant that two-point calibration removes. What the offset
* uses up is the RES window, which the amplifier must hold linear within
* VDD/4 of VREF (0.475 to 1.325 V at 1.7 V). Other users of the same margin:
*
*   settling at a coarse decision, 500 ns after a 0.6 V step off a rail,
*   one pole at the settling row's limit (1 mV of 0.8 V in 1.8 us)    94 mV
*   kickback on TOP, the comparator bench's worst corner (fast)       5.5 mV
*   reset injection on RES                                            0.8 mV
*
* That leaves 112 mV. The op-amp's input offset, stored at reset, moves RES
* by its own value in the same way, so the comparator gets half, 56 mV. The
* row holds the mean plus and minus 3 sigma within +-55 mV.

.option num_threads=1
.param offset=0

* ---------------------------------------------------------------- supplies

Vdd   vdd 0 {vdd}
Vss   vss 0 0

* ---------------------------------------------------------------- clock

* one decision at 20 ns, through 50 ohm into the driving buffer as CMPCLK
* reaches the comparator in the core
Vclk  clksrc vss PULSE(0 {vdd} 20n 2n 2n 498n 1000n)
Rclk  clksrc clkin 50
Cclk  clkin vss 2p
Xclk  clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Cwire clk vss 10f

* ---------------------------------------------------------------- inputs

* INP is the top plate (1.35 pF) and INN the reference with its 20 pF, each
* through 1 kohm from a bench source
Vref  refsrc vss 0.9
Rref  refsrc inn 1k
Cref  inn vss 20p
Vinp  insrc vss {0.9 + offset}
Rinp  insrc inp 1k
Cinp  inp vss 1.35p

* ---------------------------------------------------------------- comparator

Xdut  inp inn clk out vdd vss arccap_comparator
Xload out vss vss vdd vdd outbuf sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- offset

.control
set num_threads=1
op
let threshold_level = v(vdd)/2
let threshold_low = -80m
let threshold_high = 80m
let threshold_steps = 12
let threshold_timestep = 0.1n
let threshold_stop = 32n
let threshold_read = 30n
set threshold_parameter = offset
set threshold_output = out
.include $ROOT/benches/measure_threshold.inc
let offset_mv = threshold_value*1e3
echo offset_mv = $&offset_mv
.endc

.end
