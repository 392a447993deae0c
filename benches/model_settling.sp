model_settling -- residue amplifier transients for the model
* =============================================================================
* model_settling.sp  --  reset step, settling, slew, rails and pedestal
* =============================================================================

.option num_threads=1 reltol=1e-4
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

*   0.5 us   RST opens, MIL falls 100 ns later
*   1.3 us   SMP closes onto the fine CDAC at code 128
*   1.5 us   small step, RES down 100 mV
*   2.8 us   SMP opens, the pedestal on TOP is read at 2.89 us
*   2.9 us   SMP closes again
*   2.92 us  rail step, RES into the low rail
*   3.52 us  rail step, RES from the low rail into the high rail
VREFIN  VREFIN VSS    0.9
VRST    RSTIN  VSS    pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
VMIL    MILIN  VSS    pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
VSMP    SMPIN  VSS    pwl(0 0 1.3u 0 1.301u {vdd} 2.8u {vdd} 2.801u 0 2.9u 0 2.901u {vdd})

* -----------------------------------------------------------------------------
* Charge steps into the summing node
* -----------------------------------------------------------------------------

* Unit cells of the coarse CDAC make each step a ratio of C2: 0.2 V on 2 Cu
* is the small step, and 0.9 V then 1.8 V on 8 Cu drive RES far past each
* rail. The sensor capacitor is cut by what the step cells add, so that
* SENSE carries the fixture's load. Each source has 5 ns edges behind 100 ohm.
VSMALL  SMALLIN VSS   pwl(0 0.9 1.5u 0.9 1.505u 1.1)
RSMALL  SMALLIN SMALL 100
VRAIL   RAILIN  VSS   pwl(0 0.9 2.92u 0.9 2.925u 1.8 3.52u 1.8 3.525u 0)
RRAIL   RAILIN  RAIL  100
XCSMALL1 SENSE SMALL sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCSMALL2 SENSE SMALL sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL1  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL2  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL3  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL4  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL5  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL6  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL7  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCRAIL8  SENSE RAIL  sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* -----------------------------------------------------------------------------
* Residue amplifier
* -----------------------------------------------------------------------------

XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp

.control
set num_threads=1

* sensor less the step cells
let cells = 0
foreach cell xcsmall1 xcsmall2 xcrail1 xcrail2 xcrail3 xcrail4 xcrail5 xcrail6 xcrail7 xcrail8
  let cells = cells + @c.{$cell}.c1[capacitance]
end
let sensor = @csensor[capacitance] - cells
alter @csensor[capacitance] = sensor
let cells_ff = cells*1e15
let sensor_ff = sensor*1e15
echo step_cells_ff = $&cells_ff
echo sensor_ff = $&sensor_ff
save v(res) v(top)
tran 10n 4.1u 0 10n

* levels of RES and TOP
let reset = 1e30
let opened = 1e30
let small_before = 1e30
let small_after = 1e30
let low_early = 1e30
let low = 1e30
let high_early = 1e30
let high = 1e30
let res_end = 1e30
let top_end = 1e30
meas tran reset find v(res) at=0.49u
meas tran opened find v(res) at=1.29u
meas tran small_before find v(res) at=1.49u
meas tran small_after find v(res) at=2.79u
meas tran low_early find v(res) at=3.41u
meas tran low find v(res) at=3.51u
meas tran high_early find v(res) at=3.99u
meas tran high find v(res) at=4.09u
meas tran res_end find v(res) at=2.89u
meas tran top_end find v(top) at=2.89u
let levels = vector(10)
let levels[0] = reset
let levels[1] = opened
let levels[2] = small_before
let levels[3] = small_after
let levels[4] = low_early
let levels[5] = low
let levels[6] = high_early
let levels[7] = high
let levels[8] = res_end
let levels[9] = top_end
if vecmax(levels) > 1e29
  echo "Error: model_settling: a level of RES or TOP was not read"
  quit 1
end

* RST opening
let reset_step = opened - reset
echo reset_step_v = $&reset_step

* small-signal tail from the last exits of the 10 % and 1 % bands
let small_step = abs(small_after - small_before)
let settle_wave = v(res)
let settle_start = 1.5u
let settle_end = 2.79u
let settle_band = 0.1*small_step
.include $ROOT/benches/measure_settle.inc
if settle_ok
  let ten_percent = settle_time
else
  quit 1
end
let settle_band = 0.01*small_step
.include $ROOT/benches/measure_settle.inc
if settle_ok
  let one_percent = settle_time
else
  quit 1
end
let settle_tau_ns = (one_percent - ten_percent)/ln(10)*1e9
echo settle_tau_ns = $&settle_tau_ns

* rails, each within 10 mV over its last 100 ns
if abs(low - low_early) > 10m or abs(high - high_early) > 10m
  echo "Error: model_settling: RES is still moving at a rail"
  quit 1
end
echo res_low_v = $&low
echo res_high_v = $&high

* slew from the low rail into the high rail
let slope = abs(deriv(v(res)))
let slew = -1
meas tran slew max slope from=3.52u to=4.09u
if slew < 0
  echo "Error: model_settling: no slope read"
  quit 1
end
let slew_v_per_us = slew*1e-6
echo slew_v_per_us = $&slew_v_per_us

* sampling pedestal
let top_offset = top_end - res_end
echo top_offset_v = $&top_offset
.endc

.end
