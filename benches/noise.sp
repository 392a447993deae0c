noise -- input-referred noise of the residue amplifier from .noise
* =============================================================================
* noise.sp  --  input-referred noise estimate at 85 C
* =============================================================================

.option num_threads=1

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse
.include $ROOT/cells/arccap_resamp.spice
.include $ROOT/cells/arccap_wires.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rst=0 mil=0 smp=1 refnoisy=0

* -----------------------------------------------------------------------------
* Supplies, bias and reference
* -----------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VSS     VSS    0      0
IBENCH  VDD    IBIAS  10u
XBIAS   IBIAS VBN VBNC VDD VSS arccap_bias

* bench reference through 1 kohm onto 20 pF of MIM, as in the core
* RREF is made silent while the amplifier terms are taken, so that VREF noise
* is counted once, in its own term
VREFIN  VREFIN VSS    dc 0.9 ac 1
RREF    VREFIN VREF   1k noisy={refnoisy}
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
* Residue amplifier, fine CDAC at code 128, comparator input
* -----------------------------------------------------------------------------

* LHOLD gives the amplification phase its reset operating point and is open
* above 1 Hz. IPROBE measures C2 through the virtual ground.
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
LHOLD   RES    SENSE  1e12
IPROBE  VSS    SENSE  dc 0 ac 0
XFINE   RES TOP SMP VDD VSS VSS VSS VSS VSS VSS VSS VDD VSS arccap_finedac
XCOMP   TOP VREF VSS CMPOUT VDD VSS arccap_comparator
XWIRES  SENSE RES TOP VREF EXC CMPOUT VSS arccap_wires

.control
set num_threads=1

* Noise is integrated from 10 kHz: the same op-amp holds SENSE at reset and at
* sampling 8.5 us later, so slower flicker cancels between the two phases.
* Values are carried between plots in variables.

* amplification: C2, noise gain, then noise at TOP
alterparam rst=0
alterparam mil=0
alterparam smp=1
alterparam refnoisy=0
reset
op
let supply = v(vdd)
set supply = $&supply
alter @vrefin[acmag]=0
alter @iprobe[acmag]=1
ac lin 1 1k 1k
let ctwo = 1/(2*pi*1e3*abs(v(res)))
set ctwo = $&ctwo
alter @iprobe[acmag]=0
alter @vrefin[acmag]=1
ac lin 1 1k 1k
let gainref = abs(v(res)/v(vref))
let csense = $ctwo*(gainref - 1)
set csense = $&csense
noise v(top) vrefin dec 20 1e4 1e10
let vamp = onoise_total
set vamp = $&vamp

* reset: RST 1, MIL 1, SMP 0, noise of SENSE against VREF
alterparam rst=1
alterparam mil=1
alterparam smp=0
reset
noise v(sense,vref) vrefin dec 20 1e4 1e10
let vreset = onoise_total
set vreset = $&vreset

* reference: 1 kohm onto 20 pF
alterparam refnoisy=1
reset
noise v(vref) vrefin dec 20 1e4 1e10
let vref = onoise_total
set vref = $&vref

* input referral: charge on SENSE over VDD
let resetff = $vreset*$csense/$supply*1e15
let ampff = $vamp*$ctwo/$supply*1e15
let compff = 0.5e-3*$ctwo/$supply*1e15
let vrefff = sqrt(2)*$vref*$csense/$supply*1e15
let totalff = sqrt(resetff^2 + ampff^2 + compff^2 + vrefff^2)
let c2ff = $ctwo*1e15
let csenseff = $csense*1e15
let vresetuv = $vreset*1e6
let vampuv = $vamp*1e6
let vrefuv = $vref*1e6
echo c2_ff = $&c2ff
echo csense_ff = $&csenseff
echo sense_reset_uv_rms = $&vresetuv
echo top_amplification_uv_rms = $&vampuv
echo vref_uv_rms = $&vrefuv
echo reset_frozen_ff_rms = $&resetff
echo amplification_sampling_ff_rms = $&ampff
echo comparator_budget_ff_rms = $&compff
echo vref_twice_ff_rms = $&vrefff
echo input_ff_rms is an estimate from .noise at 10 kHz to 10 GHz: reset phase on SENSE, amplification phase at TOP, VREF 1 kohm on 20 pF sampled twice, comparator term from its 0.5 mV rms budget referred through C2
echo input_ff_rms = $&totalff
.endc

.end
