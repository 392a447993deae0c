noise -- input-referred noise of the residue amplifier from .noise
* =============================================================================
* noise.sp  --  input-referred noise estimate at 85 C
* =============================================================================

.option num_threads=1

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse
.include $ROOT/cells/arccap_wires.spice

.param rst=0 mil=0 smp=1

.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and phase controls
* -----------------------------------------------------------------------------

* RREF is made silent while the amplifier terms are taken, so that VREF noise
* is counted once, in its own term
.param refnoisy=0
VREFIN  VREFIN VSS    dc 0.9 ac 1
VRST    RSTIN  VSS    {rst*vdd}
VMIL    MILIN  VSS    {mil*vdd}
VSMP    SMPIN  VSS    {smp*vdd}

* -----------------------------------------------------------------------------
* Residue amplifier
* -----------------------------------------------------------------------------

* LHOLD gives the amplification phase its reset operating point and is open
* above 1 Hz. IPROBE measures C2 through the virtual ground.
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
LHOLD   RES    SENSE  1e12
IPROBE  VSS    SENSE  dc 0 ac 0

* -----------------------------------------------------------------------------
* Comparator decision for its noise estimate
* -----------------------------------------------------------------------------

* A second comparator decides 1 mV at 100 ns, its clock through a buffer as
* CMPCLK arrives in the core and both inputs on the top plate's 1.35 pF
* through 1 kohm. It is held in reset in the .noise runs and stays apart
* from the amplifier.
VNCLK   NCLKIN  VSS   pulse(0 {vdd} 100n 2n 2n 498n 1u)
RNCLK   NCLKIN  NCLKB 50
CNCLK   NCLKB   VSS   2p
XNBUF   NCLKB VSS VSS VDD VDD NCLK sky130_fd_sc_hd__buf_2
VNINP   NINPIN  VSS   0.901
RNINP   NINPIN  NINP  1k
CNINP   NINP    VSS   1.35p
VNINN   NININ   VSS   0.9
RNINN   NININ   NINN  1k
CNINN   NINN    VSS   1.35p
XNCOMP  NINP NINN NCLK NOUT VDD VSS arccap_comparator
XNLOAD  NOUT VSS VSS VDD VDD NOUTB sky130_fd_sc_hd__buf_2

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

* comparator: integration noise at this temperature
save v(nclk) v(xncomp.xp) @m.xncomp.xm1.msky130_fd_pr__nfet_01v8[gm]
tran 0.1n 150n
let comparator_clock = v(nclk)
let comparator_latch = v(xncomp.xp)
let comparator_gm = @m.xncomp.xm1.msky130_fd_pr__nfet_01v8[gm]
let comparator_supply = $supply
let comparator_celsius = $temp
let comparator_after = 50n
.include $ROOT/benches/measure_comparator_noise.inc

* input referral
let referral_supply = $supply
let referral_feedback = $ctwo
let referral_summing = $csense
let referral_reset = $vreset
let referral_amplifier = $vamp
let referral_comparator = comparator_noise
let referral_reference = $vref
.include $ROOT/benches/measure_noise_referral.inc

let c2ff = $ctwo*1e15
let csenseff = $csense*1e15
let vresetuv = $vreset*1e6
let vampuv = $vamp*1e6
let vrefuv = $vref*1e6
let compuv = comparator_noise*1e6
let compgmus = comparator_pair_gm*1e6
let compns = comparator_integration*1e9
echo c2_ff = $&c2ff
echo csense_ff = $&csenseff
echo sense_reset_uv_rms = $&vresetuv
echo top_amplification_uv_rms = $&vampuv
echo vref_uv_rms = $&vrefuv
echo comparator_gm_us = $&compgmus
echo comparator_integration_ns = $&compns
echo comparator_uv_rms = $&compuv
echo reset_frozen_ff_rms = $&referral_reset_ff
echo amplification_sampling_ff_rms = $&referral_amplifier_ff
echo comparator_ff_rms = $&referral_comparator_ff
echo vref_twice_ff_rms = $&referral_reference_ff
echo input_ff_rms is an estimate from .noise at 10 kHz to 10 GHz: reset phase on SENSE, amplification phase at TOP, VREF 1 kohm on 20 pF sampled twice, and the comparator's integration noise 4kT/(gm*Tint) from a transient at this temperature, referred through C2
echo input_ff_rms = $&referral_total_ff
.endc

.end
