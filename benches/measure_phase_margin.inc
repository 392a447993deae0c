* =============================================================================
* measure_phase_margin.inc  --  loop gain and phase margin by double injection
* =============================================================================

* A failed measure keeps its old value, so every result starts from a value
* that no loop gives and is checked before it is used.
unlet margin_deg
unlet margin_crossover
let margin_ok = 1
let margin_frequency = -1
let margin_phase = 1e30

* inputs
if length(margin_voltage_ratio) = length(frequency)
else
  echo "Error: measure_phase_margin: margin_voltage_ratio is missing or not a sweep of this run"
  let margin_ok = 0
end
if length(margin_current_ratio) = length(frequency)
else
  echo "Error: measure_phase_margin: margin_current_ratio is missing or not a sweep of this run"
  let margin_ok = 0
end

* loop gain from the voltage and current ratios
if margin_ok
  let margin_loop = (margin_voltage_ratio*margin_current_ratio - 1)/(margin_voltage_ratio + margin_current_ratio + 2)
  let margin_loop_db = db(margin_loop)
  let margin_loop_deg = 180/pi*cph(margin_loop)
  meas ac margin_frequency when margin_loop_db=0 fall=1
end
if margin_ok
  if margin_frequency <= 0
    echo "Error: measure_phase_margin: the loop gain never falls through 0 dB"
    let margin_ok = 0
  end
end
if margin_ok
  meas ac margin_phase find margin_loop_deg at=$&margin_frequency
  if margin_phase = 1e30
    echo "Error: measure_phase_margin: no phase at the crossover"
    let margin_ok = 0
  end
end

* Phase is taken into (-360, 0] before the margin is formed. A loop whose
* phase rises above its DC value has a right-half-plane pole, and then shows a
* negative margin instead of a large one.
if margin_ok
  let margin_wrapped = margin_phase
  while margin_wrapped > 0
    let margin_wrapped = margin_wrapped - 360
  end
  while margin_wrapped <= -360
    let margin_wrapped = margin_wrapped + 360
  end
  let margin_deg = 180 + margin_wrapped
  let margin_crossover = margin_frequency
end
