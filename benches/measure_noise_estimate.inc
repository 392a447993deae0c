* =============================================================================
* measure_noise_estimate.inc  --  .noise of both phases, referred to the input
* =============================================================================

* The caller sets the variables noise_points (per decade), decision_after
* and decision_stop (the comparator's transient). Noise is integrated from
* 10 kHz: the same op-amp holds SENSE at reset and at sampling 8.5 us later,
* so slower flicker cancels between the two phases. Values are carried
* between plots in variables.

* inputs
if $?noise_points and $?decision_after and $?decision_stop
else
  echo "Error: measure_noise_estimate: noise_points, decision_after or decision_stop is not set"
end

* amplification: C2, noise gain, then noise at TOP, with RREF silent so that
* VREF noise is counted once, in its own term
alter @rref[noisy] = 0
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
noise v(top) vrefin dec $noise_points 1e4 1e10
let vamp = onoise_total
set vamp = $&vamp

* reset: RST 1, MIL 1, SMP 0, noise of SENSE against VREF
alter @vrst[dc] = $supply
alter @vmil[dc] = $supply
alter @vsmp[dc] = 0
noise v(sense,vref) vrefin dec $noise_points 1e4 1e10
let vreset = onoise_total
set vreset = $&vreset

* reference: 1 kohm onto 20 pF
alter @rref[noisy] = 1
noise v(vref) vrefin dec $noise_points 1e4 1e10
let vref = onoise_total
set vref = $&vref

* comparator: integration noise at this temperature
* The controls go back to their amplification levels and LHOLD shrinks to
* 1 uH for the transient alone. With the reset levels or the 1e12 H hold the
* transient failed on a timestep at one corner or another. The reset levels
* and the hold are restored after it, for callers that go on from there.
let noise_hold = @lhold[inductance]
set noise_hold = $&noise_hold
alter @vrst[dc] = 0
alter @vmil[dc] = 0
alter @vsmp[dc] = $supply
alter @lhold[inductance] = 1u
save v(nclk) v(xncomp.xp) @m.xncomp.xm1.msky130_fd_pr__nfet_01v8[gm]
tran 0.1n $decision_stop
alter @vrst[dc] = $supply
alter @vmil[dc] = $supply
alter @vsmp[dc] = 0
alter @lhold[inductance] = $noise_hold
let comparator_clock = v(nclk)
let comparator_latch = v(xncomp.xp)
let comparator_gm = @m.xncomp.xm1.msky130_fd_pr__nfet_01v8[gm]
let comparator_supply = $supply
let comparator_celsius = $temp
let comparator_after = $decision_after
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
