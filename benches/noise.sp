noise -- input-referred noise of the residue amplifier from .noise
* =============================================================================
* noise.sp  --  input-referred noise estimate at 85 C
* =============================================================================

.option num_threads=1

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse
.param decision_delay=100n
.include $ROOT/benches/noise_fixture.inc

.control
set num_threads=1
set noise_points = 20
set decision_after = 50n
set decision_stop = 150n
.include $ROOT/benches/measure_noise_estimate.inc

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
