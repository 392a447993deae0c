* =============================================================================
* measure_leakage.inc  --  worst leaked charge as sensor capacitance
* =============================================================================

* leakage_currents holds the DC current into the summing node for each held
* condition (A), leakage_time the hold time (s) and leakage_supply VDD (V).
* The worst is the largest magnitude, expressed as the sensor capacitance
* that carries the same charge at VDD.
unlet leakage_ff
let leakage_ok = 0

* inputs
if length(leakage_currents) >= 1
  if leakage_time > 0
    if leakage_supply > 0
      let leakage_ok = 1
    end
  end
end
if leakage_ok = 0
  echo "Error: measure_leakage: leakage_currents, a positive leakage_time and a positive leakage_supply are needed"
end

* worst of the held conditions
if leakage_ok
  let leakage_worst = vecmax(abs(leakage_currents))
  let leakage_ff = leakage_worst*leakage_time/leakage_supply*1e15
end
