# =============================================================================
# power.tcl  --  logic power of the routed sequencer at typical
# =============================================================================

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# One transition on each data input in ten clock cycles. The density is
# given per ns, because -activity refers to the combinational CMPCLK clock,
# which has no period of its own, and reads as infinite.
set_power_activity -input -density 1e-4

report_power -digits 6
