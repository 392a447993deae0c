* =============================================================================
* measure_reset.inc  --  charge left on SENSE by a short reset
* =============================================================================

* reset_reference is RES read a fixed time after a reset that had settled
* fully, reset_levels holds RES read at the same delay after each short
* reset, and reset_probe_step the change of RES when reset_probe_charge (C)
* enters SENSE, which gives C2. The worst is the largest magnitude, as the
* sensor capacitance that carries the same charge at reset_supply (V).
unlet reset_residual_ff
let reset_ok = 0

* inputs
if length(reset_levels) >= 1
  if abs(reset_reference) < 1e29
    if reset_probe_charge > 0
      if abs(reset_probe_step) > 0
        if reset_supply > 0
          let reset_ok = 1
        end
      end
    end
  end
end
if reset_ok
  if vecmax(abs(reset_levels)) < 1e29
  else
    echo "Error: measure_reset: a level of reset_levels was not read"
    let reset_ok = 0
  end
else
  echo "Error: measure_reset: reset_levels, reset_reference, a positive reset_probe_charge, a nonzero reset_probe_step and a positive reset_supply are needed"
end

* worst of the short resets
if reset_ok
  let reset_feedback = reset_probe_charge/abs(reset_probe_step)
  let reset_worst = vecmax(abs(reset_levels - reset_reference))
  let reset_residual_ff = reset_worst*reset_feedback/reset_supply*1e15
end
