# demo.limits.toml -- rows for the results table tests

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.7
temp    = -40

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.9
temp    = 85

[[spec]]
name   = "error_40"
figure = "convert.error_40_ff"
max    = 0.2
unit   = "fF"
about  = "calibrated code for 40 fF"

[[spec]]
name   = "amp_phase_margin"
figure = "amp_loop.pm_deg"
min    = 55
unit   = "deg"
about  = "phase margin in amplification"

[[spec]]
name   = "noise"
figure = "noise.input_ff_rms"
max    = 0.15
unit   = "fF rms"
about  = "input-referred noise at 85 C"
at     = {temp = 85}

[[spec]]
name    = "model_enob"
figure  = "model.enob_bits"
min     = 9.3
unit    = "bits"
about   = "ENOB of the model"
samples = 2
corners = ["tt", "slow", "fast"]

[[spec]]
name    = "model_enob_stretch"
figure  = "model.enob_bits"
min     = 9.8
unit    = "bits"
about   = "stretch ENOB of the model"
samples = 2
corners = ["tt", "slow", "fast"]
stretch = true

[[spec]]
name    = "sequencer_bench"
figure  = "sequencer.failures"
max     = 0
about   = "self-checking bench of the sequencer"
corners = ["tt"]
reason  = "logic simulation has no process corner"
