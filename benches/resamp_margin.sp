resamp_margin -- drawn residue amplifier loop gain in amplification
* =============================================================================
* resamp_margin.sp  --  residue amplifier phase margin with its real load
* =============================================================================

.option num_threads=1

* The blocks around the amplifier have no layout yet. Their schematic netlists
* are included here as the testbench's load and bias, so that the row judges
* the drawn amplifier alone.
.include $ROOT/build/xschem/arccap_bias.spice
.include $ROOT/build/xschem/arccap_bridge.spice
.include $ROOT/build/xschem/arccap_finedac.spice
.include $ROOT/build/xschem/arccap_comparator.spice
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and amplification phase
* -----------------------------------------------------------------------------

VREFIN  VREFIN VSS    0.9
VRST    RSTIN  VSS    0
VMIL    MILIN  VSS    0
VSMP    SMPIN  VSS    {vdd}

* -----------------------------------------------------------------------------
* Residue amplifier opened at the op-amp output
* -----------------------------------------------------------------------------

* LHOLD closes the loop at DC only, which gives the reset operating point.
XRESAMP SENSE RES AOUT VREF RST MIL VBN VBNC VDD VSS arccap_resamp
VINJ     RES    AOUT   dc 0 ac 0
IINJ     VSS    AOUT   dc 0 ac 0
LHOLD    RES    SENSE  1e12

.control
set num_threads=1

* voltage and current injection
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1e10
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1e10

* margin
let margin_voltage_ratio = -ac1.v(aout)/ac1.v(res)
let margin_load = -ac2.i(vinj)
let margin_current_ratio = -(margin_load - 1)/margin_load
.include $ROOT/benches/measure_phase_margin.inc
let crossover_mhz = margin_crossover/1e6
echo crossover_mhz = $&crossover_mhz
echo pm_deg = $&margin_deg
.endc

.end
