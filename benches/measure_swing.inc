* =============================================================================
* measure_swing.inc  --  output range within 6 dB of peak gain
* =============================================================================

* Runs on a dc plot. swing_level is the output level and swing_gain the gain
* in dB at each sweep point, with the level rising along the sweep. The lower
* end is the first rise of the gain through 6 dB below its peak and the upper
* end the last fall, both interpolated by meas. Loops over the points are
* avoided, because in the control language they take minutes for a few
* thousand points.
unlet swing_high
unlet swing_low
let swing_ok = 0
let swing_lower = -1e30
let swing_upper = -1e30

* inputs
if length(swing_level) = length(swing_gain)
  if length(swing_level) >= 3
    let swing_ok = 1
  end
end
if swing_ok = 0
  echo "Error: measure_swing: swing_level and swing_gain must be vectors of one length, three or more"
end
if swing_ok
  let swing_count = length(swing_level)
  if swing_level[swing_count - 1] <= swing_level[0]
    echo "Error: measure_swing: swing_level does not rise along the sweep"
    let swing_ok = 0
  end
end

* threshold and both ends
if swing_ok
  let swing_threshold = vecmax(swing_gain) - 6
  if swing_gain[0] >= swing_threshold
    echo "Error: measure_swing: the gain is within 6 dB of its peak at the lowest level"
    let swing_ok = 0
  end
  if swing_gain[swing_count - 1] >= swing_threshold
    echo "Error: measure_swing: the gain is within 6 dB of its peak at the highest level"
    let swing_ok = 0
  end
end
if swing_ok
  meas dc swing_lower find swing_level when swing_gain=$&swing_threshold rise=1
  meas dc swing_upper find swing_level when swing_gain=$&swing_threshold fall=last
  if swing_lower = -1e30
    echo "Error: measure_swing: no lower end found"
    let swing_ok = 0
  end
  if swing_upper = -1e30
    echo "Error: measure_swing: no upper end found"
    let swing_ok = 0
  end
end
if swing_ok
  if swing_upper <= swing_lower
    echo "Error: measure_swing: the upper end lies below the lower end"
    let swing_ok = 0
  end
end

if swing_ok
  let swing_high = swing_upper
  let swing_low = swing_lower
end
