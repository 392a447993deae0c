opamp_swing -- op-amp output range within 6 dB of peak DC gain
* =============================================================================
* opamp_swing.sp  --  op-amp DC gain against output level
* =============================================================================

.option num_threads=1

* -----------------------------------------------------------------------------
* Supplies, bias and reference
* -----------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VSS     VSS    0      0
IBENCH  VDD    IBIAS  10u
XBIAS   IBIAS VBN VBNC VDD VSS arccap_bias
VREFIN  VREFIN VSS    0.9
RREF    VREFIN VREF   1k

* -----------------------------------------------------------------------------
* Amplification phase: RST 0, MIL 0
* -----------------------------------------------------------------------------

VRSTIN  RSTIN  VSS    0
VMILIN  MILIN  VSS    0
XBUFRST RSTIN VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL MILIN VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Residue amplifier with its loop closed through VLEVEL
* -----------------------------------------------------------------------------

* The output rests at 0.9 V plus VLEVEL while SENSE stays near VREF. The
* capacitive load of the converter is left out because a DC sweep does not
* see it (with the load the ends came out the same at slow), and every point
* of a DC sweep through the loaded fixture needs gmin stepping, which costs
* near a second a point.
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
VLEVEL  RES    SENSE  0

.control
set num_threads=1

* DC gain from the output step over the input step between sweep points
* The input step is near 1 uV, so the tolerances are tightened for the sweep:
* at the default ones solver noise moves the 6 dB points by 25 mV.
op
let supply = v(vdd)
let first = 0.05 - 0.9
let last = supply - 0.05 - 0.9
option reltol=1e-6 vntol=1e-10
dc vlevel $&first $&last 10m
let swing_level = v(res)
let swing_gain = db(deriv(v(res))/deriv(v(vref) - v(sense)))
.include $ROOT/benches/measure_swing.inc
if swing_ok
  echo swing_high_v = $&swing_high
  echo swing_low_v = $&swing_low
end
.endc

.end
