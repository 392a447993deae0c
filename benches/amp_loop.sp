amp_loop -- residue amplifier loop gain by double injection
* =============================================================================
* amp_loop.sp  --  residue amplifier phase margin in both phases
* =============================================================================

.option num_threads=1
.include $ROOT/cells/arccap_wires.spice

.param rst=0 mil=0 smp=1

.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and phase controls
* -----------------------------------------------------------------------------

VREFIN  VREFIN VSS    0.9
VRST    RSTIN  VSS    {rst*vdd}
VMIL    MILIN  VSS    {mil*vdd}
VSMP    SMPIN  VSS    {smp*vdd}

* -----------------------------------------------------------------------------
* Residue amplifier opened at the op-amp output
* -----------------------------------------------------------------------------

* The loop opens between the op-amp output AOUT and the feedback side RES.
* LHOLD closes the loop at DC only, which gives the amplification phase its
* reset operating point.
XRESAMP SENSE RES AOUT VREF RST MIL VBN VBNC VDD VSS arccap_resamp
VINJ     RES    AOUT   dc 0 ac 0
IINJ     VSS    AOUT   dc 0 ac 0
LHOLD    RES    SENSE  1e12

.control
set num_threads=1

* amplification: RST 0, MIL 0, SMP 1
alterparam rst=0
alterparam mil=0
alterparam smp=1
reset
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1e10
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1e10
let margin_voltage_ratio = -ac1.v(aout)/ac1.v(res)
let margin_load = -ac2.i(vinj)
let margin_current_ratio = -(margin_load - 1)/margin_load
.include $ROOT/benches/measure_phase_margin.inc
let crossover_mhz = margin_crossover/1e6
echo crossover_mhz = $&crossover_mhz
echo pm_deg = $&margin_deg

* unity-gain reset: RST 1, MIL 1, SMP 0
alterparam rst=1
alterparam mil=1
alterparam smp=0
reset
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1e10
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1e10
let margin_voltage_ratio = -ac3.v(aout)/ac3.v(res)
let margin_load = -ac4.i(vinj)
let margin_current_ratio = -(margin_load - 1)/margin_load
.include $ROOT/benches/measure_phase_margin.inc
let reset_crossover_mhz = margin_crossover/1e6
echo reset_crossover_mhz = $&reset_crossover_mhz
echo pm_reset_deg = $&margin_deg
.endc

.end
