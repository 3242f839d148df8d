# ----------------------------------------------------------------------------
# limits.toml    Corners and limits of the datasheet table case
# ----------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 85

[[spec]]
name   = "lp_fo"
figure = "biquad_ac.lp_fo_mhz"
min    = 0.75
max    = 1.25
unit   = "MHz"
at     = {temp = [-40, 27, 85]}
about  = "LP fo"

[[spec]]
name   = "lp_thd"
figure = "thd.lp_thd_dbc"
max    = -46
unit   = "dBc"
about  = "LP THD"
