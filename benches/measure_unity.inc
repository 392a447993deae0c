* =============================================================================
* measure_unity.inc  --  unity-gain frequency of an ac gain
* =============================================================================

* A failed measure or a missing vector leaves its old value, so every check
* starts from failure and is passed only by a value that could be read.
unlet unity_frequency
let unity_ok = 0
let unity_cross = -1

* inputs
if length(unity_gain) = length(frequency)
  let unity_ok = 1
end
if unity_ok = 0
  echo "Error: measure_unity: unity_gain is not a gain of this ac plot"
end
if unity_ok
  let unity_db = db(unity_gain)
  if unity_db[0] <= 0
    echo "Error: measure_unity: the gain is below 1 at the lowest frequency"
    let unity_ok = 0
  end
end

* first fall through 0 dB
if unity_ok
  meas ac unity_cross when unity_db=0 fall=1
  if unity_cross <= 0
    echo "Error: measure_unity: the gain never falls through 1"
    let unity_ok = 0
  end
end

if unity_ok
  let unity_frequency = unity_cross
end
