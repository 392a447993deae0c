opamp_offset -- op-amp input offset under mismatch, stored by the reset
* =============================================================================
* opamp_offset.sp  --  op-amp input offset in the unity-gain reset
* =============================================================================

* The reset closes the op-amp in unity gain, so SENSE settles at VREF plus
* the input offset. That offset is stored with the reset charge, so its static
* part shifts every code by one constant, which the two-point calibration
* removes. It also shifts RES, which acts as comparator offset in the coarse
* search and moves the RES window of 0.475 to 1.325 V (slow corner) inside
* the output swing. The limit of 20 mV keeps the sum with the comparator's
* 15 mV well inside the 0.5 Cu (VDD/8 at RES, 212 mV) of range overlap, uses
* a third of the 57 mV between the RES window and the 1.38 V upper swing at
* slow, and shifts the code by 6 codes (0.45 fF), against the 13.7 fF by
* which 0 and 500 fF clear the ends of the code range at tt.

.option num_threads=1
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and reset phase
* -----------------------------------------------------------------------------

VREFIN  VREFIN VSS    0.9
VRST    RSTIN  VSS    {vdd}
VMIL    MILIN  VSS    {vdd}
VSMP    SMPIN  VSS    0

XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp

.control
set num_threads=1
op
let offset_mv = (v(sense) - v(vref))*1e3
echo offset_mv = $&offset_mv
.endc

.end
