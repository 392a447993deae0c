amp_loop -- residue amplifier loop gain by double injection
* =============================================================================
* amp_loop.sp  --  residue amplifier phase margin in both phases
* =============================================================================

.option num_threads=1
.include $ROOT/cells/arccap_resamp.spice
.include $ROOT/cells/arccap_wires.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rst=0 mil=0 smp=1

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

VRST    RSTIN  VSS    {rst*vdd}
VMIL    MILIN  VSS    {mil*vdd}
VSMP    SMPIN  VSS    {smp*vdd}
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
* Residue amplifier opened at the op-amp output
* -----------------------------------------------------------------------------

* The loop opens between the op-amp output AOUT and the feedback side RES.
* LHOLD closes the loop at DC only, which gives the amplification phase its
* reset operating point.
XRESAMP SENSE RES AOUT VREF RST MIL VBN VBNC VDD VSS arccap_resamp
VINJ     RES    AOUT   dc 0 ac 0
IINJ     VSS    AOUT   dc 0 ac 0
LHOLD    RES    SENSE  1e12

* -----------------------------------------------------------------------------
* Fine CDAC at code 128 and comparator input
* -----------------------------------------------------------------------------

XFINE   RES TOP SMP VDD VSS VSS VSS VSS VSS VSS VSS VDD VSS arccap_finedac
XCOMP   TOP VREF VSS CMPOUT VDD VSS arccap_comparator
XWIRES  SENSE RES TOP VREF EXC CMPOUT VSS arccap_wires

.control
set num_threads=1

* Phase at the crossover is taken into (-360, 0] before the margin is formed.
* A loop whose phase rises above its DC value has a right-half-plane pole,
* and then shows a negative margin instead of a large one.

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
let tv = -ac1.v(aout)/ac1.v(res)
let iload = -ac2.i(vinj)
let ti = -(iload - 1)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
let fcross = -1
meas ac fcross when loopdb=0 fall=1
let phcross = 0
meas ac phcross find loopdeg at=fcross
if fcross > 0
  let phase = phcross
  while phase > 0
    let phase = phase - 360
  end
  while phase <= -360
    let phase = phase + 360
  end
  let pm = 180 + phase
  let fmhz = fcross/1e6
  echo crossover_mhz = $&fmhz
  echo pm_deg = $&pm
end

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
let tv = -ac3.v(aout)/ac3.v(res)
let iload = -ac4.i(vinj)
let ti = -(iload - 1)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopdeg = 180/pi*cph(loop)
let fcross = -1
meas ac fcross when loopdb=0 fall=1
let phcross = 0
meas ac phcross find loopdeg at=fcross
if fcross > 0
  let phase = phcross
  while phase > 0
    let phase = phase - 360
  end
  while phase <= -360
    let phase = phase + 360
  end
  let pm = 180 + phase
  let fmhz = fcross/1e6
  echo reset_crossover_mhz = $&fmhz
  echo pm_reset_deg = $&pm
end
.endc

.end
