* =============================================================================
* measure_threshold.inc  --  bisection for the input where an output rises
* =============================================================================

* Every trial is a new transient and so a new plot, where the vectors of the
* last plot are out of sight. The search therefore keeps its state in
* variables, and the result is left in the last plot.
unlet threshold_value
set threshold_ok = 1

* inputs
let threshold_check = -1
let threshold_check = (threshold_high gt threshold_low)*(threshold_steps ge 1)*(threshold_stop gt threshold_read)*(threshold_read gt 0)*(threshold_timestep gt 0)*(threshold_level ne 0)
if threshold_check = 1
else
  echo "Error: measure_threshold: a range, step count, time or level is missing or out of order"
  set threshold_ok = 0
end
if $?threshold_parameter
else
  echo "Error: measure_threshold: threshold_parameter is not set"
  set threshold_ok = 0
end
if $?threshold_output
else
  echo "Error: measure_threshold: threshold_output is not set"
  set threshold_ok = 0
end
if $threshold_ok
  set threshold_lower = $&threshold_low
  set threshold_upper = $&threshold_high
  set threshold_count = $&threshold_steps
  set threshold_at = $&threshold_read
  set threshold_until = $&threshold_stop
  set threshold_timestep = $&threshold_timestep
  set threshold_half = $&threshold_level
end

* The ends of the range come first and must read low and high, so that an
* output of the wrong sense or a threshold outside the range fails.
set threshold_index = -2
while $threshold_ok
  let threshold_try = ($threshold_lower + $threshold_upper)/2
  if $threshold_index = -2
    let threshold_try = $threshold_lower
  end
  if $threshold_index = -1
    let threshold_try = $threshold_upper
  end
  set threshold_try = $&threshold_try
  alterparam $threshold_parameter = $threshold_try
  reset
  tran $threshold_timestep $threshold_until
  let threshold_reading = -1e30
  meas tran threshold_reading find v($threshold_output) at=$threshold_at
  if threshold_reading = -1e30
    echo "Error: measure_threshold: no output at threshold_read"
    set threshold_ok = 0
    break
  end
  let threshold_high_side = threshold_reading gt $threshold_half
  set threshold_high_side = $&threshold_high_side

  if $threshold_index = -2
    if $threshold_high_side
      echo "Error: measure_threshold: the output is high at the low end of the range"
      set threshold_ok = 0
      break
    end
  end
  if $threshold_index = -1
    if $threshold_high_side
    else
      echo "Error: measure_threshold: the output is low at the high end of the range"
      set threshold_ok = 0
      break
    end
  end
  if $threshold_index ge 0
    if $threshold_high_side
      set threshold_upper = $threshold_try
    else
      set threshold_lower = $threshold_try
    end
  end

  let threshold_next = $threshold_index + 1
  set threshold_index = $&threshold_next
  if $threshold_index ge $threshold_count
    break
  end
end

if $threshold_ok
  let threshold_value = ($threshold_lower + $threshold_upper)/2
end
