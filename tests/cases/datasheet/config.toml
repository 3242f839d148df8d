# ----------------------------------------------------------------------------
# config.toml    Project rows of the datasheet table case
# ----------------------------------------------------------------------------
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name    = "bp_q_mismatch"
figure  = "biquad_ac.bp_q"
min     = 0.70
max     = 0.95
samples = 3
about   = "BP Q over mismatch samples"

[[spec]]
name      = "lp_offset"
figure    = "offset.lp_offset_mv"
max       = 5
unit      = "mV"
samples   = 3
statistic = "sigma"
stretch   = true
about     = "LP offset sigma"

[[spec]]
name   = "model_fo"
figure = "model.fo_error_pct"
max    = 3.0
unit   = "%"
about  = "model fo error"

[[spec]]
name   = "loop_stability"
figure = "loop.phase_margin_deg"
min    = 45
unit   = "deg"
about  = "loop phase margin"

[[spec]]
name    = "lp_noise"
figure  = "noise.lp_noise_uvrms"
max     = 250
unit    = "uVrms"
corners = ["tt"]
about   = "LP noise"
