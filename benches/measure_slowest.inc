* =============================================================================
* measure_slowest.inc  --  largest of several measured durations
* =============================================================================

* A duration that is zero or negative comes from a failed or swapped measure,
* so it voids the result instead of losing to the others.
unlet slowest_time
let slowest_ok = 1

if length(slowest_times) > 0
else
  echo "Error: measure_slowest: slowest_times is missing or empty"
  let slowest_ok = 0
end
if slowest_ok
  if vecmin(slowest_times) > 0
  else
    echo "Error: measure_slowest: slowest_times holds a duration that is not positive"
    let slowest_ok = 0
  end
end

if slowest_ok
  let slowest_time = vecmax(slowest_times)
end
