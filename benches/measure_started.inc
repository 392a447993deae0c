* =============================================================================
* measure_started.inc  --  whether a bias mirror has started
* =============================================================================

* started_vbn, started_vbnc and started_supply are the final VBN, VBNC and
* VDD (V). A dead mirror is as flat as a live one, so the levels are judged:
* the bench current must be taken (VBN 0.3 V or more below VDD, where a dead
* mirror lets the source pull it to VDD) and the cascode level must sit 0.1 V
* or more above VBN.
let started = 0
let started_read = 0

* inputs
if started_supply > 0
  if started_vbn > -1
    if started_vbnc > -1
      let started_read = 1
    end
  end
end
if started_read = 0
  echo "Error: measure_started: started_vbn, started_vbnc and a positive started_supply are needed"
end

* levels
if started_read
  if started_vbn < started_supply - 0.3
    if started_vbnc > started_vbn + 0.1
      let started = 1
    end
  end
  if started = 0
    echo "Error: measure_started: the bias did not start (VBN $&started_vbn V, VBNC $&started_vbnc V, VDD $&started_supply V)"
  end
end
