* =============================================================================
* measure_smallest.inc  --  smallest of several measured sizes
* =============================================================================

* A size that is zero or negative comes from a failed or swapped measure,
* so it voids the result instead of winning over the others.
unlet smallest_size
let smallest_ok = 1

if length(smallest_sizes) > 0
else
  echo "Error: measure_smallest: smallest_sizes is missing or empty"
  let smallest_ok = 0
end
if smallest_ok
  if vecmin(smallest_sizes) > 0
  else
    echo "Error: measure_smallest: smallest_sizes holds a size that is not positive"
    let smallest_ok = 0
  end
end

if smallest_ok
  let smallest_size = vecmin(smallest_sizes)
end
