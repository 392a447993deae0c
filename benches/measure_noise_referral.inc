* =============================================================================
* measure_noise_referral.inc  --  noise voltages referred to sensor femtofarads
* =============================================================================

* Each term is a charge on the summing node over the supply step, which moves
* the excitation by VDD. The reset noise and the reference noise sit on the
* whole summing node, the reference once at reset and once at sampling. The
* amplifier and comparator terms appear at TOP, which follows RES, and so
* refer through C2.
unlet referral_reset_ff
unlet referral_amplifier_ff
unlet referral_comparator_ff
unlet referral_reference_ff
unlet referral_total_ff
let referral_ok = 1

* Inputs must all be positive, and a zero noise voltage is a silent device.
* Every slot starts at -1, because a failed assignment leaves it unchanged.
let referral_inputs = vector(7)*0 - 1
let referral_inputs[0] = referral_supply
let referral_inputs[1] = referral_feedback
let referral_inputs[2] = referral_summing
let referral_inputs[3] = referral_reset
let referral_inputs[4] = referral_amplifier
let referral_inputs[5] = referral_comparator
let referral_inputs[6] = referral_reference
if vecmin(referral_inputs) > 0
else
  echo "Error: measure_noise_referral: an input is missing, zero or negative"
  let referral_ok = 0
end

if referral_ok
  let referral_reset_ff = referral_reset*referral_summing/referral_supply*1e15
  let referral_amplifier_ff = referral_amplifier*referral_feedback/referral_supply*1e15
  let referral_comparator_ff = referral_comparator*referral_feedback/referral_supply*1e15
  let referral_reference_ff = sqrt(2)*referral_reference*referral_summing/referral_supply*1e15
  let referral_total_ff = sqrt(referral_reset_ff^2 + referral_amplifier_ff^2 + referral_comparator_ff^2 + referral_reference_ff^2)
end
