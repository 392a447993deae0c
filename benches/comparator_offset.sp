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
.include $ROOT/benches/comparator_fixture.inc

* ---------------------------------------------------------------- offset

.control
set num_threads=1
let threshold_steps = 12
.include $ROOT/benches/measure_comparator_offset.inc
let offset_mv = threshold_value*1e3
echo offset_mv = $&offset_mv
.endc

.end
