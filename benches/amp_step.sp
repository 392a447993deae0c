amp_step -- residue amplifier settling after a 0.8 V output step
* =============================================================================
* amp_step.sp  --  residue amplifier settling to 1 mV
* =============================================================================

.option num_threads=1 reltol=1e-4
.include $ROOT/cells/arccap_wires.spice

.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and phase controls
* -----------------------------------------------------------------------------

VREFIN  VREFIN VSS    0.9

* reset until 1 us, MIL 100 ns later, SMP closes at 1.2 us
VRST    RSTIN  VSS    pwl(0 {vdd} 1u {vdd} 1.001u 0)
VMIL    MILIN  VSS    pwl(0 {vdd} 1.1u {vdd} 1.101u 0)
VSMP    SMPIN  VSS    pwl(0 0 1.2u 0 1.201u {vdd})

* -----------------------------------------------------------------------------
* Charge step into the summing node
* -----------------------------------------------------------------------------

* Four unit cells of the coarse CDAC make the step a ratio of C2 at every
* capacitor corner. 0.9 V on 4 Cu would move RES by 0.9 V, and the plate
* parasitic that the drawn C2 carries and the bench cells do not brings it to
* about 0.85 V. The source is a bench pulse with 5 ns edges behind 100 ohm.
* RES goes 0.9 -> 1.33 V (preset), then down to 0.48 V at 4.5 us and back up
* at 16.5 us. Each final value is read 12 us after its step, because the
* bias lines leave a slow tail after a large step.
VSTEP   STEPIN VSS    pwl(0 0.9 1.5u 0.9 1.505u 0.45 4.5u 0.45 4.505u 1.35 16.5u 1.35 16.505u 0.45)
RSTEP   STEPIN STEP   100
XCSTEP1 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCSTEP2 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCSTEP3 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCSTEP4 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* -----------------------------------------------------------------------------
* Residue amplifier
* -----------------------------------------------------------------------------

XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp

.control
set num_threads=1
save v(res) v(sense)
tran 2n 28.5u 0 2n

* falling step at 4.5 us
let settle_wave = v(res)
let settle_start = 4.5u
let settle_end = 16.45u
let settle_band = 1m
.include $ROOT/benches/measure_settle.inc
let settle_fall = settle_time
let size_fall = settle_size

* rising step at 16.5 us
let settle_start = 16.5u
let settle_end = 28.45u
.include $ROOT/benches/measure_settle.inc
let settle_rise = settle_time
let size_rise = settle_size

* peak slope of the falling edge
let slope = abs(deriv(v(res)))
let srate = -1
meas tran srate max slope from=4.5u to=5.5u

compose smallest_sizes values $&size_fall $&size_rise
.include $ROOT/benches/measure_smallest.inc
compose slowest_times values $&settle_fall $&settle_rise
.include $ROOT/benches/measure_slowest.inc

let settlefall = settle_fall*1e6
let settlerise = settle_rise*1e6
let srvus = srate/1e6
let settle = slowest_time*1e6
echo step_fall_v = $&size_fall
echo step_rise_v = $&size_rise
echo step_v = $&smallest_size
echo settle_fall_us = $&settlefall
echo settle_rise_us = $&settlerise
echo peak_slope_v_per_us = $&srvus
echo settle_us = $&settle
.endc

.end
