amp_step -- residue amplifier settling after a 0.8 V output step
* =============================================================================
* amp_step.sp  --  residue amplifier settling to 1 mV
* =============================================================================

.option num_threads=1 reltol=1e-4
.include $ROOT/cells/arccap_resamp.spice
.include $ROOT/cells/arccap_wires.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
* Phase controls through the interface buffers
* -----------------------------------------------------------------------------

* reset until 1 us, MIL 100 ns later, SMP closes at 1.2 us
VRST    RSTIN  VSS    pwl(0 {vdd} 1u {vdd} 1.001u 0)
VMIL    MILIN  VSS    pwl(0 {vdd} 1.1u {vdd} 1.101u 0)
VSMP    SMPIN  VSS    pwl(0 0 1.2u 0 1.201u {vdd})
XBUFRST RSTIN VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL MILIN VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2
XBUFSMP SMPIN VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Summing node: sensor, pad parasitic, coarse CDAC in its reset state
* -----------------------------------------------------------------------------

CSENSOR EXC    SENSE  500f
CPAD    SENSE  VSS    1p
CEXC    EXC    VSS    1p
XBRIDGE SENSE EXC VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VDD VDD VSS arccap_bridge

* -----------------------------------------------------------------------------
* Charge step into the summing node
* -----------------------------------------------------------------------------

* Two unit cells of the coarse CDAC make the step a ratio of C2 at every
* capacitor corner: 1.6 V on 2 Cu moves RES by 0.8 V. The source is a bench
* pulse with 5 ns edges behind 100 ohm. RES goes 0.9 -> 1.3 V (preset), then
* 1.3 -> 0.5 V at 4.5 us and 0.5 -> 1.3 V at 7.5 us.
VSTEP   STEPIN VSS    pwl(0 0.9 1.5u 0.9 1.505u 0.1 4.5u 0.1 4.505u 1.7 7.5u 1.7 7.505u 0.1)
RSTEP   STEPIN STEP   100
XCSTEP1 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCSTEP2 SENSE STEP sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* -----------------------------------------------------------------------------
* Residue amplifier, fine CDAC at code 128, comparator input
* -----------------------------------------------------------------------------

XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
XFINE   RES TOP SMP VDD VSS VSS VSS VSS VSS VSS VSS VDD VSS arccap_finedac
XCOMP   TOP VREF VSS CMPOUT VDD VSS arccap_comparator
XWIRES  SENSE RES TOP VREF EXC CMPOUT VSS arccap_wires

.control
set num_threads=1
save v(res) v(sense)
tran 2n 10.5u 0 2n

* falling step at 4.5 us
let vfall = -1
meas tran vfall find v(res) at=7.45u
let vstart = -1
meas tran vstart find v(res) at=4.49u
let errfall = abs(v(res) - vfall)
let tfall = -1
meas tran tfall when errfall=1e-3 cross=last from=4.5u to=7.45u

* rising step at 7.5 us
let vrise = -1
meas tran vrise find v(res) at=10.45u
let errrise = abs(v(res) - vrise)
let trise = -1
meas tran trise when errrise=1e-3 cross=last from=7.5u to=10.45u

* peak slope of the falling edge, small-signal here
let slope = abs(deriv(v(res)))
let srate = -1
meas tran srate max slope from=4.5u to=5.5u

if tfall > 4.5u
  if trise > 7.5u
    let stepv = vstart - vfall
    let settlefall = (tfall - 4.5u)*1e6
    let settlerise = (trise - 7.5u)*1e6
    let settle = max(settlefall, settlerise)
    let srvus = srate/1e6
    echo step_v = $&stepv
    echo settle_fall_us = $&settlefall
    echo settle_rise_us = $&settlerise
    echo peak_slope_v_per_us = $&srvus
    echo settle_us = $&settle
  end
end
.endc

.end
