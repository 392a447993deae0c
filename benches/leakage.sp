leakage -- charge leaked onto the summing node with RES held at each rail
* =============================================================================
* leakage.sp  --  reset switch leakage onto SENSE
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
* Amplification phase: reset open, MIL low
* -----------------------------------------------------------------------------

VRSTIN  RSTIN  VSS    0
VMILIN  MILIN  VSS    0
XBUFRST RSTIN VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL MILIN VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* RES forced to a rail, SENSE held at VREF through an ammeter
* -----------------------------------------------------------------------------

* RES is driven through 100 ohm against the op-amp, which rails as in the
* coarse search. SENSE sits at VREF, the virtual-ground level, so VSENSE
* reads the DC current that the residue amplifier puts onto the summing node.
VRAIL   RAIL   VSS    0
RRAIL   RAIL   RES    100
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
VSENSE  VREF   SENSE  0

.control
set num_threads=1

* RES at VSS
op
let leak_low = -i(vsense)
let extra_low_v = v(xresamp.xamp.extra)
let res_low_v = v(res)
set leak_low = $&leak_low
echo res_low_v = $&res_low_v
echo extra_low_v = $&extra_low_v

* RES at VDD
let supply = v(vdd)
alter @vrail[dc] = $&supply
op
let leak_high = -i(vsense)
let extra_high_v = v(xresamp.xamp.extra)
let res_high_v = v(res)
set leak_high = $&leak_high
echo res_high_v = $&res_high_v
echo extra_high_v = $&extra_high_v

* charge over the 6 us hold, in fF of sensor
let leak_low_pa = $leak_low*1e12
let leak_high_pa = $leak_high*1e12
echo leak_low_pa = $&leak_low_pa
echo leak_high_pa = $&leak_high_pa
* element by element, because compose reads "1e-9 -2e-9" as one difference
let leakage_currents = vector(2)
let leakage_currents[0] = $leak_low
let leakage_currents[1] = $leak_high
let leakage_time = 6u
let leakage_supply = v(vdd)
.include $ROOT/benches/measure_leakage.inc
if leakage_ok
  echo leakage_ff = $&leakage_ff
end
.endc

.end
