* =============================================================================
* measure_comparator_noise.inc  --  StrongARM integration noise from a transient
* =============================================================================

* ngspice devices are silent in transient, so the noise is the estimate
* 4kT*gamma/(gm*Tint) with gamma = 1, the high end for short channels. gm is
* the input device's when the latch node has fallen 0.2 V, and Tint runs from
* the clock edge until it has fallen 0.4 V, near the latch threshold.
unlet comparator_noise
unlet comparator_integration
unlet comparator_pair_gm
let comparator_ok = 1
let comparator_edge = -1
let comparator_end = -1
let comparator_gm_middle = -1

* inputs
if length(comparator_clock) = length(time)
else
  echo "Error: measure_comparator_noise: comparator_clock is missing or not a wave of this run"
  let comparator_ok = 0
end
if length(comparator_latch) = length(time)
else
  echo "Error: measure_comparator_noise: comparator_latch is missing or not a wave of this run"
  let comparator_ok = 0
end
if length(comparator_gm) = length(time)
else
  echo "Error: measure_comparator_noise: comparator_gm is missing or not a wave of this run"
  let comparator_ok = 0
end
if comparator_supply > 0
else
  echo "Error: measure_comparator_noise: comparator_supply is missing or not positive"
  let comparator_ok = 0
end
if comparator_celsius > -273.15
else
  echo "Error: measure_comparator_noise: comparator_celsius is missing or below absolute zero"
  let comparator_ok = 0
end
if comparator_after >= 0
else
  echo "Error: measure_comparator_noise: comparator_after is missing or negative"
  let comparator_ok = 0
end

* clock edge, end of integration, gm halfway
if comparator_ok
  let comparator_level = comparator_supply/2
  meas tran comparator_edge when comparator_clock=$&comparator_level rise=1 td=$&comparator_after
end
if comparator_ok
  if comparator_edge > comparator_after
  else
    echo "Error: measure_comparator_noise: no rising clock edge after comparator_after"
    let comparator_ok = 0
  end
end
if comparator_ok
  let comparator_level = comparator_supply - 0.4
  meas tran comparator_end when comparator_latch=$&comparator_level fall=1 td=$&comparator_edge
  let comparator_level = comparator_supply - 0.2
  meas tran comparator_gm_middle find comparator_gm when comparator_latch=$&comparator_level fall=1 td=$&comparator_edge
  if comparator_end > comparator_edge
  else
    echo "Error: measure_comparator_noise: the latch node does not fall after the clock edge"
    let comparator_ok = 0
  end
end
if comparator_ok
  if comparator_gm_middle > 0
  else
    echo "Error: measure_comparator_noise: no positive gm while the latch node falls"
    let comparator_ok = 0
  end
end

if comparator_ok
  let comparator_integration = comparator_end - comparator_edge
  let comparator_pair_gm = comparator_gm_middle
  let comparator_kelvin = comparator_celsius + 273.15
  let comparator_noise = sqrt(4*1.380649e-23*comparator_kelvin/(comparator_pair_gm*comparator_integration))
end
