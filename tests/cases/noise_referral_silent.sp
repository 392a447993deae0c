noise_referral_silent -- noise referral with a silent amplifier
* =============================================================================
* noise_referral_silent.sp  --  noise referral with a zero voltage
* =============================================================================

VNONE  NONE  0  0
RNONE  NONE  0  1k

.control
set num_threads=1
op
let referral_supply = 1.8
let referral_feedback = 40f
let referral_summing = 2.4p
let referral_reset = 90u
let referral_amplifier = 0
let referral_comparator = 0.3m
let referral_reference = 16u
.include $ROOT/benches/measure_noise_referral.inc
echo reset_ff = $&referral_reset_ff
echo amplifier_ff = $&referral_amplifier_ff
echo comparator_ff = $&referral_comparator_ff
echo reference_ff = $&referral_reference_ff
echo total_ff = $&referral_total_ff
.endc

.end
