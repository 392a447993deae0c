# =============================================================================
# sta.tcl  --  worst slacks of the routed sequencer at one corner
# =============================================================================

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- paths

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------- figures

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
