amp_reset -- charge left on SENSE by the 2 us reset between conversions
* =============================================================================
* amp_reset.sp  --  short reset after a conversion, against a settled one
* =============================================================================

* Charge injection of a few femtocoulombs is measured, so the charge tolerance
* is set far below its default of 10 fC. At the default the injection of the
* same switch edge moved by 1.6 mV at RES from one opening to the next.
.option num_threads=1 reltol=1e-4 chgtol=1e-18
.include $ROOT/cells/arccap_wires.spice

* -----------------------------------------------------------------------------
* Supplies, bias and reference
* -----------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VSS     VSS    0      0
IBENCH  VDD    IBIAS  10u
XBIAS   IBIAS VBN VBNC VDD VSS arccap_bias

* bench reference through 1 kohm onto 20 pF of MIM, as in the core
VREFIN  VREFIN VSS    0.9
RREF    VREFIN VREF   1k
XCREF0  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF1  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF2  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF3  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* -----------------------------------------------------------------------------
* Sequence
* -----------------------------------------------------------------------------

* The first reset has settled from the operating point. Each short reset
* follows the sequencer with START held: RST closes at DONE, MIL rises and
* the plates return 0.5 us later, RST opens 2 us after DONE and MIL falls
* with SMP closing 0.5 us after that. RES is read 2.5 us after every opening.
*   4 us     RST opens after the settled reset, RES read at 6.5 us
*   7 us     the thermometer plates fall, RES runs into the high rail
*   14 us    short reset, RST opens at 16 us, RES read at 18.5 us
*   19 us    EXCITE rises with the 500 fF sensor, RES runs into the low rail
*   26 us    short reset, RST opens at 28 us, RES read at 30.5 us
*   31 us    11 fC probe into SENSE, RES read again at 32.5 us
VRST    RSTIN  VSS    pwl(0 {vdd} 4u {vdd} 4.001u 0 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 26u 0 26.001u {vdd} 28u {vdd} 28.001u 0)
VMIL    MILIN  VSS    pwl(0 {vdd} 4.5u {vdd} 4.501u 0 14.5u 0 14.501u {vdd} 16.5u {vdd} 16.501u 0 26.5u 0 26.501u {vdd} 28.5u {vdd} 28.501u 0)
VSMP    SMPIN  VSS    pwl(0 0 4.5u 0 4.501u {vdd} 7u {vdd} 7.001u 0 16.5u 0 16.501u {vdd} 19u {vdd} 19.001u 0 28.5u 0 28.501u {vdd})
VEXCITE EXCIN  VSS    pwl(0 0 19u 0 19.001u {vdd} 26.5u {vdd} 26.501u 0)
VTHERM  THERMIN VSS   pwl(0 {vdd} 7u {vdd} 7.001u 0 14.5u 0 14.501u {vdd})
XBUFRST RSTIN VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL MILIN VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2
XBUFSMP SMPIN VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2
XBUFEXC EXCIN VSS VSS VDD VDD EXCITE sky130_fd_sc_hd__buf_2
XBUFT   THERMIN VSS VSS VDD VDD THERM sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Summing node: sensor, pad parasitic, coarse CDAC with driven plates
* -----------------------------------------------------------------------------

CSENSOR EXC    SENSE  500f
CPAD    SENSE  VSS    1p
CEXC    EXC    VSS    1p
XBRIDGE SENSE EXC EXCITE THERM THERM THERM THERM THERM THERM THERM VDD VDD VDD VDD VSS VDD VDD VSS arccap_bridge

* 1 uA for 10 ns with 1 ns edges: 11 fC
IPROBE  VSS    SENSE  pwl(0 0 31u 0 31.001u 1u 31.011u 1u 31.012u 0)

* -----------------------------------------------------------------------------
* Fine CDAC at code 128, comparator input and residue amplifier
* -----------------------------------------------------------------------------

XFINE   RES TOP SMP VDD VSS VSS VSS VSS VSS VSS VSS VDD VSS arccap_finedac
XCOMP   TOP VREF VSS CMPOUT VDD VSS arccap_comparator
XWIRES  SENSE RES TOP VREF EXC CMPOUT VSS arccap_wires
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp

.control
set num_threads=1
save v(vdd) v(res) v(sense)
tran 2n 33u 0 2n

* RES after each opening, and the probe step
let reference = 1e30
let high = 1e30
let low = 1e30
let before_probe = 1e30
let after_probe = 1e30
meas tran reference find v(res) at=6.5u
meas tran high find v(res) at=18.5u
meas tran low find v(res) at=30.5u
meas tran before_probe find v(res) at=30.99u
meas tran after_probe find v(res) at=32.5u
let reset_levels = vector(2)
let reset_levels[0] = high
let reset_levels[1] = low
let reset_reference = reference
let reset_probe_charge = 11f
let reset_probe_step = after_probe - before_probe
let reset_supply = v(vdd)[0]
.include $ROOT/benches/measure_reset.inc

* SENSE to 2 uV of its level at the opening, from the plate return
let settle_wave = v(sense)
let settle_band = 2u
let settle_start = 14.5u
let settle_end = 15.99u
.include $ROOT/benches/measure_settle.inc
let settle_high = settle_time
let settle_start = 26.5u
let settle_end = 27.99u
.include $ROOT/benches/measure_settle.inc
let settle_low = settle_time
compose slowest_times values $&settle_high $&settle_low
.include $ROOT/benches/measure_slowest.inc

let c2_ff = reset_feedback*1e15
let high_mv = (high - reference)*1e3
let low_mv = (low - reference)*1e3
let sense_settle_us = slowest_time*1e6
echo c2_ff = $&c2_ff
echo high_rail_mv = $&high_mv
echo low_rail_mv = $&low_mv
echo sense_settle_us = $&sense_settle_us
echo residual_ff = $&reset_residual_ff
.endc

.end
