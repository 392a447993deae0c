# demo.toml -- configuration for the results table tests

include = "signoff/demo.limits.toml"

[[spec]]
name    = "comparator_offset"
figure  = "comparator_offset.offset_mv"
min     = -55
max     = 55
unit    = "mV"
about   = "comparator offset, mean and 3 sigma"
samples = 3
statistic = "3sigma"
corners = ["tt"]
reason  = "fixed-seed mismatch runs at the typical corner"

[[spec]]
name    = "boundary_399_2"
figure  = "boundary.error_399_2_ff"
max     = 0.2
unit    = "fF"
about   = "calibrated code for 399.2 fF"
corners = ["slow"]
reason  = "the values straddle a coarse boundary of the slow corner's unit"

[[spec]]
name    = "opamp_saturation"
figure  = "opamp.saturation_mv"
min     = 100
unit    = "mV"
about   = "smallest saturation margin"

[[spec]]
name   = "opamp_swing_high"
figure = "opamp.swing_high_v"
min    = 1.45
unit   = "V"
about  = "highest output level"
