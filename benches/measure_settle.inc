* =============================================================================
* measure_settle.inc  --  settling time of a wave into a band
* =============================================================================

* A failed measure keeps its old value, so every result starts from a value
* that no waveform gives and is checked before it is used.
unlet settle_time
unlet settle_size
let settle_ok = 1
let settle_final = 1e30
let settle_before = 1e30
let settle_cross = -1

* inputs
if settle_band > 0
else
  echo "Error: measure_settle: settle_band is missing or not positive"
  let settle_ok = 0
end
if settle_end > settle_start
else
  echo "Error: measure_settle: settle_start or settle_end is missing, or they are out of order"
  let settle_ok = 0
end
if settle_start < time[0]
  echo "Error: measure_settle: settle_start lies before the run"
  let settle_ok = 0
end
if settle_end > vecmax(time)
  echo "Error: measure_settle: settle_end lies after the run"
  let settle_ok = 0
end
if length(settle_wave) = length(time)
else
  echo "Error: measure_settle: settle_wave is missing or not a wave of this run"
  let settle_ok = 0
end

* final value, level at the start and last exit from the band
if settle_ok
  meas tran settle_final find settle_wave at=$&settle_end
  meas tran settle_before find settle_wave at=$&settle_start
  let settle_error = abs(settle_wave - settle_final)
  meas tran settle_cross when settle_error=$&settle_band cross=last from=$&settle_start to=$&settle_end
end
if settle_ok
  if settle_final = 1e30
    echo "Error: measure_settle: no value at settle_end"
    let settle_ok = 0
  end
  if settle_before = 1e30
    echo "Error: measure_settle: no value at settle_start"
    let settle_ok = 0
  end
end
if settle_ok
  if settle_cross < settle_start
    echo "Error: measure_settle: the wave never leaves the band after settle_start"
    let settle_ok = 0
  end
end

if settle_ok
  let settle_time = settle_cross - settle_start
  let settle_size = abs(settle_final - settle_before)
end
